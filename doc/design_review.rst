Papavol review table
====================

Every finding of the Papavol design review is listed here with its failing case, its severity, the
fix, the bench or run that guards it and its status. R1 to R12 come from the review of the plan, R13
to R20 from the section "Review of the first cut", and R21 to R35 from the sections "Review of the
drawn core" and "The changed plan". Case 1 is a further case on the first cut, kept beside R14.

The figures are not repeated here. A met or missed row points to its row in the Papavol datasheet,
which is made from the sign-off run, and every row that is missed or not yet built is also on the
pending list of the sign-off configuration, signoff/pending, which keeps its best figure and the reason.

Severity:

- *high* breaks a binding row or the macro's function;
- *medium* breaks a project row or leaves a binding row without margin;
- *low* costs margin or coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 24 6 24 20 21

   * - #
     - failing case
     - severity
     - fix
     - guard
     - status
   * - R1
     - input stage at ss, 1.62 V, -40 C: the stack of both pairs and their tails exceeds VDD and
       leaves a dead zone where gm is zero
     - high
     - p pair at L 0.5, bodies tied to sources, tails at 0.1 V or less, switch references from
       replica diodes
     - row gm_flatness on the extraction; design run amp_op (both pairs conduct at VDD/2)
     - met (datasheet, gm_flatness)
   * - R2
     - the 4x current switch's hand-over bump, 19 to 23% in moderate inversion against a 15% budget
     - medium
     - the bump budgeted; degeneration at gm·Rs 0.3 or less
     - row gm_flatness at every corner; the datasheet's gm curve
     - met (datasheet, gm_flatness and its gm curve)
   * - R3
     - class-AB output stack does not fit at ss; output PMOS leakage drives the strings in
       power-down
     - high
     - floating current sources with lvt control devices; output PMOS lvt at L 1
     - rows thd (every corner) and ipd (ff); saturation margins from amp_op
     - met (datasheet, thd and ipd)
   * - R4
     - tap switches off at ss mid-supply, so the feedback path runs through megaohms
     - high
     - lvt transmission gates, MN 4/0.15, MP 5/0.35
     - project row switch_ron (bench tapsel_ron)
     - met (datasheet, switch_ron)
   * - R5
     - stability required only at beta = 1: 25 to 35 degrees of margin at 0 dB
     - high
     - phase margin of 60 degrees at every code and in mute; Cf from each output to the input it
       feeds
     - row stability (differential small-step overshoot, 20 pF per output)
     - met (datasheet, stability)
   * - R6
     - loop gain at 3 kHz too low at ss for the THD budget
     - medium
     - THD target -90 dB at ss; gain-bandwidth at least 3 MHz at ss
     - row thd; the model's harmonic table of every code (long records)
     - met (datasheet, thd and its harmonics curve)
   * - R7
     - summing stage starved at an extreme source common mode
     - medium
     - folding sources sized for the active pair's 4I; switch-current copies into the folding nodes
     - project row gain_source_cm; row iq
     - missed at ff (datasheet, gain_source_cm), on signoff/pending; the repair is R23
   * - R8
     - the output short opened before the bias started
     - medium
     - SHORT driven by papavol_ctrl, held through reset and released after BOK and a count
     - stretch row wake_step; project row pd_output
     - pd_output met; wake_step missed (datasheet), on signoff/pending; the repair is R24 and R33
   * - R9
     - a supply ramp with PD low leaves the sequencer's flip-flops random
     - high
     - papavol_ctrl held in reset while PD is high or BOK low
     - supply cases wake_vdd_ramp (rows ramp_mute_early, ramp_mute_count) and wake_vdd_dip
     - ramp rows on the 20 us ramp in CI at every corner; the 1 ms ramp and the dip run outside CI,
       on signoff/pending
   * - R10
     - power-down current of the clocked logic
     - medium
     - clock gating, with only the synchroniser clocked in reset
     - row ipd at ff with 1 ns clock edges
     - met (datasheet, ipd)
   * - R11
     - VOCTL applied combinationally, so a skewed change can pass through 0 dB or mute
     - high
     - VOCTL registered and applied after two equal samples
     - row logic_bench (skewed and glitching VOCTL changes)
     - met (datasheet, logic_bench)
   * - R12
     - amplifier noise without flicker in the budget
     - low
     - amplifier at most 45 nV/√Hz with a flicker corner of 300 Hz or less
     - stretch row noise
     - missed (datasheet, noise), on signoff/pending; the repair is R25
   * - R13
     - common-mode loop 1 to 4 degrees from oscillation: positive common-mode feedback through the
       current switches and 18 pF on CMC; rail-to-rail oscillation at ff after MUTE's release
     - high
     - switch-current copies into the folding nodes; folding source split into a fixed part and a
       small CMFB-driven part
     - rows cm_stability and wake_time; project row wake_mismatch (10 samples); the common-mode
       margin and excursion printed by the loop and wake benches
     - met at tt (datasheet, cm_stability, wake_time and wake_mismatch); wake_mismatch runs in CI at
       tt, ss and ff with the sequencer in mixed mode
   * - R14
     - output common mode far from VDD/2 with the source at a rail; CMFB tail out of saturation
     - medium
     - the common-mode neutral hand-over of R13; CMFB sense pair with headroom at ss
     - project rows wake_cm_source_vss and wake_cm_source_vdd
     - missed (datasheet), on signoff/pending; the repair is R22
   * - R15
     - no bench excited the common-mode loop; sources of 0 Ohm; 20 pF to VSS in one bench only
     - high
     - common-mode step at every code and in mute; sources through 100 Ohm; digital pins through kit
       buffers; 20 pF from each output to VSS on every macro bench but thd
     - rows stability and cm_stability
     - met (datasheet, stability and cm_stability)
   * - R16
     - input pairs in weak inversion, not strong inversion as the specification requires
     - medium
     - pairs in strong inversion: gm/Id at most 12 /V at VDD/2 at every corner
     - operating points of both pairs from amp_op at every corner; gm_flatness; offset
     - missed for the p pair and for the n pair at ss, on signoff/pending; the analysis is R26
   * - R17
     - BOK trips under the amplifier's headroom; the start-up latch is re-armed only by PD
     - high
     - headroom detectors (a replica of the input stack and a floor); latch re-armed by the
       headroom flag
     - row startup; supply cases wake_vdd_ramp (1 ms) and wake_vdd_dip
     - startup met (datasheet); the 1 ms ramp and the dip run outside CI, on signoff/pending
   * - R18
     - the gm bench read pair devices by name, so it could not run on the extraction
     - high
     - gm from terminal quantities (the summing stage's response through Cc)
     - row gm_flatness of the drawn amplifier, on the extraction
     - met (datasheet, rows of the drawn amplifier)
   * - R19
     - CODE register without reset, so the reset test sees unknown outputs
     - medium
     - CODE and its two samples reset to the mute code 1001 with MUTE, asynchronously
     - rows logic_reset and logic_bench, on the RTL and on the routed netlists; planted fault
       ctrl_two_sample_dropped
     - met (datasheet, logic_reset and logic_bench)
   * - R20
     - gated counter clock from an and2_0: the counter raced with a 2 ns CLK edge
     - high
     - the kit's clock-gate cell with a clock buffer on each gated clock
     - project row wake_slow_clock; rows setup_slack and hold_slack; the logic guard of R34
     - setup_slack and hold_slack met (datasheet); wake_slow_clock open, on signoff/pending (R27,
       R34)
   * - case 1
     - output common mode after a wake-up with the source at a rail
     - medium
     - common-mode range of the folding stage; the neutral hand-over
     - project rows wake_cm_source_vss and wake_cm_source_vdd
     - setup_slack and hold_slack met (datasheet); wake_slow_clock met at tt, ss and ff with
       the sequencer in mixed mode (design notes, "The sequencer in mixed mode"); logic guard met
   * - R21
     - mute attenuation at DC by .tf reads 86.7 dB at ss and 88.2 dB at ff, while .ac from 0.01 Hz
       gives 118.8 dB at the same operating point; the figure follows ngspice's route to the
       operating point
     - medium
     - DC attenuation measured by .ac at 1 Hz from a converged operating point; a run whose .op did
       not converge is void
     - project row mute_atten_dc at every corner; a design run at tt comparing .ac at 1 Hz with the
       difference of two .op points
     - open: the seeded .ac deck read 118.8 dB at ss and 108.73 dB at ff but found no operating
       point at tt, so the mute bench keeps .tf; mute_atten_dc on signoff/pending
   * - R22
     - output common mode on the extracted core 29.7 mV below VDD/2 at ss with the source at
       mid-supply; the CMFB's DC loop gain is about 27 dB and VCMREF sits 4.5 mV low
     - medium
     - CMFB DC loop gain of 40 dB or more; VCMREF from a symmetric divider; within 20 mV of VDD/2
       for any source, every corner and sample
     - project rows wake_cm_source_vss and wake_cm_source_vdd; a design case printing the common
       mode and each tail's, cascode's and CMFB device's saturation margin
     - open, listed on signoff/pending
   * - R23
     - 0 dB gain moves 0.0172 dB at ff with the source at 0.1·VDD: the p cascode keeps 54 to 57 mV
       of saturation margin
     - medium
     - 80 mV of saturation margin for every tail, cascode and CMFB device with the source at either
       rail; each switch current copied into both folding nodes of a side
     - project row gain_source_cm at every corner; the design case of R22
     - open, listed on signoff/pending
   * - R24
     - wake step 83.4 mV at ss on the extracted core: IBN comes up before IBP, both cascodes cut off
       and the halves drift apart through unequal couplings while the output short is 853 to
       1110 Ohm
     - low
     - IBP no later than IBN, or A and B held at their rails until the bias settles; switches across
       A and B while SHORT is high; output short at most 200 Ohm; mirror-symmetric halves
     - stretch row wake_step on the extraction; the largest differential output from PD's release
       until 1 us after BOK; a design run at ss with a 2 ns largest step; the extraction's coupling
       imbalance
     - open, listed on signoff/pending
   * - R25
     - noise 25.1 to 28.6 uVrms against 25: the folding sinks, the CMFB's share of the sources and
       the fixed sources give half the power, almost all flicker
     - low
     - more area at the same W/L for the sinks and fixed sources, not for the CMFB's share (R31)
     - stretch row noise at every corner
     - open, listed on signoff/pending
   * - R26
     - the p pair cannot reach gm/Id 12 /V at ss within the headroom and current budgets; a 16/2 p
       pair found no operating point at ss
     - medium
     - p pair kept in moderate inversion with light degeneration, its row printed as missed with its
       best figure; n pair brought to 12 /V where the offset keeps its margin
     - R16's operating points at every corner; offset row
     - open, listed on signoff/pending
   * - R27
     - the transistor-level sequencer miscounts in ngspice with a slow CLK edge; the whole-macro
       wake at tt never releases MUTE, while the same deck with papavol_ctrl in Icarus counts right
       at every corner
     - medium
     - mixed-mode logic (gate-level Icarus with the kit's cells at its pins) in the whole-macro
       transient benches; iq and ipd keep transistor logic; R20's guard as in R34
     - project rows wake_slow_clock and wake_mismatch at every corner in CI
     - met: the whole-macro transients run the sequencer in mixed mode; wake_slow_clock and
       wake_mismatch run at every corner in CI
   * - R28
     - on a fresh clone the README's first command stops for want of the drawn core; an edit of the
       amplifier's schematic gave identical figures, because the benches ran the old extraction
     - high
     - bench targets build what they need; the drawn core is rebuilt when its schematic or script
       changes, and its sizes come from the schematic's netlist or are checked against it
     - CI runs the README's first command on its clean clone
     - met: bench targets build the drawn core as a file and check its size table against the
       schematic; CI runs `make gains` on its clean clone
   * - R29
     - the figures live in four records that disagree; the design notes are run logs that speak of
       the work's organisation and quote removed decks
     - low
     - one table of figures, the datasheet made from the sign-off run; the README, this table and
       the pending list point to it; records in the project's own terms
     - the documents read against the datasheet before each release
     - open: the records speak in the project's terms and point to the datasheet, which is still
       made from run F and is made again from the next sign-off run
   * - R30
     - the schematics are grids of labelled devices with no wires, so the topology cannot be read
     - low
     - the amplifier's signal path drawn with wires, labels kept for bias and power-down; a picture
       of each schematic in the documents
     - the schematics read before each release
     - open; the drawn core's next change
   * - R31
     - the noise fix as first written enlarged the CMFB's share of the folding source too, about
       11 degrees lost against 3.9 degrees of common-mode margin at ss; larger fixed sources slew
       after PD's release
     - high
     - the CMFB's share keeps its small gates and gets less current; VPF and NSB get a fast start
       and the output stage stays held until they settle
     - row cm_stability at every corner; the wake bench's common-mode excursion; noise row
     - open; the drawn core's next change
   * - R32
     - the common-mode accuracy budget left out the CMFB's own mismatch (5.8 mV sigma from the
       sense pair), so about 9% of samples land beyond 10 mV
     - medium
     - CMFB input-referred mismatch at most 2 mV sigma; its sense-node pole moved up and the
       common-mode margin rechecked
     - R22's rows, and a design run of 10 samples at ss
     - open; the drawn core's next change
   * - R33
     - the wake step from SHORT's release to MUTE's is the amplifier's offset, about 5.8 mV in a bad
       sample
     - low
     - the step budgeted as the offset (0.5 mV of input offset sigma, the offset trim's work);
       SHORT never released on MUTE's edge
     - stretch row wake_step at every corner; a design run over 10 samples at ss
     - open, listed on signoff/pending
   * - R34
     - in mixed mode the pin's clock buffers sharpen a 10 ns CLK edge, so wake_slow_clock can no
       longer fail as R20 did
     - medium
     - the routed logic alone as transistors with 1 ns and 10 ns edges, 0.5 ns largest step and
       trtol=1 at each corner, its count equal to the Icarus count
     - the logic guard at every corner; hold_slack
     - met: the logic guard finds no differing edge at tt, ss and ff with 1 ns and 10 ns edges
       (design notes, "The sequencer in mixed mode"); row logic_guard in CI
   * - R35
     - CI does not close in 30 minutes: the six largest benches take 23,100 CPU-seconds against
       14,400, and most of the gains bench's operating points fall back to a transient one
     - high
     - a CPU budget for each bench summing to 14,400 s; operating points that converge; the
       mixed-mode logic before the wake-up work
     - CI's time, and each bench's CPU printed by the sign-off run
     - open: the offset bench converges by Newton in all 90 samples, and the mixed-mode
       sequencer cut the wake bench to about a third; the gains bench keeps gmin stepping with
       the transient fallback (design notes, "Operating points")
   * - R36
     - ipd and gm_flatness hold only under their benches' conditions: kit cells without internal
       capacitance, ideal 4 uA bias currents
     - low
     - both conditions stated in the datasheet's Conditions
     - rows ipd and gm_flatness
     - met: stated in the datasheet

The crossings of the specification's ranges beyond its three corners (ss at 1.98 V, ff at 1.62 V, ss
devices with low R and C, ff devices with high R and C) were run once outside CI with each block's
shortest bench. Their results are in the Papavol design notes, section "Simulation and CI time".
