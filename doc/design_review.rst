Papavol review table
====================

Each finding of the design review (R1 to R12, on the plan), of its review of the first cut (R13 to
R20), and of the second reading's case 1: the failing case, its severity, the fix, the run that guards
it and its status with its figure. "Nominal run" is ``signoff sim signoff/papavol.toml BENCHES
--corner tt,ss,ff --samples 0`` of 2026-12-23 07:00 UTC on commit d170b1d, the amplifier extracted
from its layout and the other cells schematic (figures read from its logs; the README's results table
says which it had not finished). "Design run" names another ``signoff sim`` command. A full ``signoff
run`` with every sample did not finish in this session: CI's run holds those figures.

Severity: *high* breaks a binding row or the macro's function; *medium* breaks a project row or
leaves a binding row without margin; *low* costs margin or coverage.

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 24 20 23

   * - #
     - failing case
     - severity
     - fix
     - guard
     - status
   * - R1
     - input stage dead zone at ss (stack over 1.62 V)
     - high
     - p pair at L 0.5, bodies tied to sources, tails at 0.1 V or less, switch references from
       replica diodes
     - locked row gm_flatness on the extraction; amp_op (both pairs' currents at VDD/2)
     - met: both pairs conduct at VDD/2 at every corner, smaller pair current 4.0 (tt), 5.5 (ss),
       4.0 uA (ff) (design run ``amp_op --schematic``, 06:15 UTC); gm flatness in the README
   * - R2
     - 4x current-switch hand-over bump
     - medium
     - the bump budgeted; degeneration at gm·Rs 0.3 or less
     - locked row gm_flatness at every corner; the datasheet's gm plot (``make datasheet``)
     - gm flatness 15.2 / 15.8 / 14.9 % at tt / ss / ff (nominal run, extracted); the plot is pending with the datasheet
   * - R3
     - class-AB output stack at ss; output PMOS leakage in PD
     - high
     - floating current sources with lvt control devices; output PMOS lvt at L 1
     - rows thd (every corner) and ipd (ff); saturation margins of amp_op
     - THD -99.6 / -97.2 / -88.8 dB at tt / ss / ff, ipd 0.194 uA at ff (nominal run); class-AB margins 151 mV (MPAB) and 162 mV (MNAB) at ss
       (design run ``amp_op --schematic``)
   * - R4
     - tap switches off at ss mid-supply
     - high
     - lvt transmission gates, MN 4/0.15, MP 5/0.35
     - project row switch_ron (bench tapsel_ron)
     - met: 4.88 kOhm worst (ss) (nominal run)
   * - R5
     - stability only at beta = 1
     - high
     - phase margin 60 degrees at every code and in mute; Cf
     - locked row stability (differential small-step overshoot, 20 pF per output)
     - met: 5.79 / 4.81 / 7.41% at tt / ss / ff over every code and mute (run F: `.ci/run` on a clean clone of commit 9dff842, 2026-12-24 07:02 UTC)
   * - R6
     - loop gain at 3 kHz too low at ss
     - medium
     - THD target -90 dB at ss; GBW at least 3 MHz at ss
     - row thd; the longfft harmonic table (``make longfft``, doc/longfft.md)
     - THD -99.6 / -97.2 / -88.8 dB at tt / ss / ff (nominal run); the model's THD at 0 dB -99.57 /
       -97.26 / -88.78 dB and the harmonic table of every code in doc/longfft.md (`make longfft`, 12:42 UTC here and 12:50 UTC for the committed file;
       the model's THD is 1.5 to 3 dB optimistic below the fitted level, see the design notes)
   * - R7
     - summing stage starved at an extreme source common mode
     - medium
     - folding sources sized for the active pair's 4I; switch copies into the folding nodes
     - project row gain_source_cm; row iq
     - **missed at ff**: 0.0154 dB (tt 0.0046, ss 0.0052), pending; the fix (each switch current into both folding nodes of a side) came after the layout was frozen; iq 130.1 uA at tt (nominal run)
   * - R8
     - output short opened before the bias started
     - medium
     - SHORT driven by papavol_ctrl: held through reset, released after BOK and a count
     - stretch row wake_step; project row pd_output
     - wake step **76.4 / 80.3 / 35.5 mV** (stretch, missed, pending), output in power-down 0.137 / 0.517 / 0.101 mV (nominal run)
   * - R9
     - supply ramp with PD low leaves the sequencer random
     - high
     - papavol_ctrl held in reset while PD or not BOK
     - tests/cases/wake_vdd_ramp.sp (20 us ramp): ramp_mute_early, ramp_mute_count
     - out of CI (30 minutes and more a corner): listed on signoff/pending; figures in the design
       notes (papavol_bias)
   * - R10
     - power-down current of the clocked logic
     - medium
     - clock gating; only the synchroniser clocked in reset
     - row ipd at ff with 1 ns clock edges
     - 0.194 uA at ff (nominal run)
   * - R11
     - VOCTL applied combinationally
     - high
     - VOCTL registered, applied after two equal samples
     - locked row logic_bench (bench rtl)
     - 0 failures of 12 checks (tests/rtl/run.sh, 2026-12-23)
   * - R12
     - amplifier noise with flicker
     - low
     - amplifier at most 45 nV/√Hz, flicker corner 300 Hz or less
     - stretch row noise
     - 26.2 / 24.5 / 27.6 uVrms (stretch, missed at tt and ff, pending) (nominal run)
   * - R13
     - common-mode loop 1 to 4 degrees from oscillating: positive common-mode feedback through the
       current switches, 18 pF on CMC; rail-to-rail oscillation at ff after MUTE's release
     - high
     - copies of the switch currents into the folding nodes (hand-over common-mode neutral); folding
       source split into a fixed part from a filtered copy of IBP and a small CMFB-driven part
     - locked rows cm_stability and wake_time; loop.cm_pm_min_deg printed; project row
       wake_mismatch (10 samples a corner); wake.cm_exc_mv printed
     - cm_stability met: 4.65 / 7.88 / 3.04% at tt / ss / ff, CM margin at least 69.9 / 63.9 / 70.7
       degrees; wake 15.85 / 16.20 / 15.55 us, in 10 mismatch samples at tt 15.85 us worst (run F:
       `.ci/run` on a clean clone of commit 9dff842, 2026-12-24 07:02 UTC); the wiring of the drawn
       core had cost 18 degrees (design notes, fifth round). wake_mismatch runs at tt only in CI; in
       design runs at ff 9 of 10 samples 15.54 to 15.56 us and sample 8 14.56 us on a miscount of the
       simulated logic, at ss 16.18 to 16.21 us (pending; design notes, sixth round: the wake bench
       now runs at trtol=1, at the default the transistor-level flip-flops took wrong states).
       CM excursion from PD's release to MUTE's release 834 / 760 / 891 mV (run F)
   * - R14
     - output common mode 111 to 221 mV off with the source at a rail; CMFB tail out of saturation
     - medium
     - the neutral hand-over of R13; CMFB sense pair with headroom at ss
     - project rows wake_cm_source_vss and wake_cm_source_vdd (at most 20 mV)
     - **missed**: 27.8 / 8.7 mV (tt), 36.8 / 39.3 mV (ss), 16.1 / 11.2 mV (ff) with the source at
       VSS / VDD; pending (run F: `.ci/run` on a clean clone of commit 9dff842, 2026-12-24 07:02 UTC)
   * - R15
     - no bench excited the common-mode loop; sources of 0 Ohm; 20 pF to VSS in one bench only
     - high
     - common-mode step at every code and in mute (SHORT open and closed); sources through 100 Ohm;
       digital pins through kit buffers; 20 pF from each output to VSS on every macro bench but thd
     - locked rows stability and cm_stability
     - built; figures as R5 and R13
   * - R16
     - input pairs in weak inversion (gm/Id 22 to 26 /V at ss)
     - medium
     - pairs in strong inversion: gm/Id at most 12 /V at VDD/2 at every corner
     - operating-point table (amp_op, schematic only); gm_flatness; offset
     - **missed for the p pair**: gm/Id (n pair / p pair) 11.6 / 20.1 (tt), 14.2 / 21.6 (ss),
       10.3 / 17.8 /V (ff); overdrive 141 / 148 mV (tt), 109 / 137 mV (ss), 168 / 138 mV (ff) (design
       run ``amp_op --schematic``, 06:15 UTC). A p pair at gm/Id 12 with L 0.35 to 0.5 needs about
       100 uA a device for the offset row; see the design notes. Listed on signoff/pending
   * - R17
     - BOK trips under the amplifier's headroom; the start-up latch re-armed only by PD
     - high
     - headroom detectors (a replica of the input stack and a floor); latch re-armed by the headroom
       flag
     - locked row startup; cases wake_vdd_ramp (1 ms) and wake_vdd_dip
     - startup 1.77 / 2.33 / 1.56 us (nominal run); the supply cases run out of CI (listed on signoff/pending)
   * - R18
     - the gm bench read devices by name
     - high
     - gm from terminal quantities (the summing stage's response through Cc)
     - locked row gm_flatness in signoff/papavol_amp.toml, on the extraction
     - 15.2 / 15.8 / 14.9 % at tt / ss / ff (nominal run, extracted)
   * - R19
     - CODE register without reset
     - medium
     - CODE and its two samples reset to the mute code 1001 with MUTE (asynchronous, on the counter's
       reset)
     - locked rows logic_reset and logic_bench (RTL, and the same benches on the routed netlists)
     - met: reset_unknown_outputs 0 in 6 resets, rtl_failures 0 of 9324 checks; on the routed
       netlists 0 unknown and 0 failures of 9323 (``signoff sim signoff/papavol.toml rtl flow --corner
       tt``, 12:27 UTC); planted fault ctrl_two_sample_dropped
   * - R20
     - gated counter clock from an and2_0: the counter raced with a 2 ns CLK edge
     - high
     - the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1) with a clkbuf_2 on each gated clock
     - project row wake_slow_clock (CLK edges of about 9.3 ns at the pin, 15 ns at ss); locked rows
       setup_slack and hold_slack (the flow, CLK edges of 1 to 10 ns); the logic simulated as the flow
       routed it (clock tree buffers between the pin and every flip-flop)
     - flow: setup slack 9.20 ns, hold slack 0.191 ns, no route violations (same run as R19);
       **open**: in run F (`.ci/run` on a clean clone of commit 9dff842) wake_slow_clock gave no value
       at tt, 16.21 us at ss and 9.55 us at ff on a miscount: the transistor-level flip-flops take a
       wrong state within one time step of the whole macro's run, and which corner miscounts moves with
       the record and the time step (design notes, sixth round); the routed logic alone with the same
       CLK edge at ss counts correctly with a 0.5 ns largest step (third round); a run of the whole
       macro with such a step takes too long for CI; pending
   * - case 1
     - output common mode after a wake-up with the source at a rail
     - medium
     - common-mode range of the folding stage; the neutral hand-over
     - project rows wake_cm_source_vss and wake_cm_source_vdd
     - as R14

The crossings of the specification's ranges beyond its three corners (ss at 1.98 V, ff at 1.62 V,
ss devices with low R and C, ff devices with high R and C) were run once outside CI with each
block's shortest bench; their results are in the design notes.
