# Papavol design notes

Papavol met the failures below on the way to its sign-off rows. Each note says what failed, its cause
and its fix, grouped by block. A figure is given only with the run that made it. Where a row is still
missed, every recorded attempt at it is kept, so that you can see what was tried.

The runs named by a letter are these:

| run | command | circuit | when (UTC) |
|---|---|---|---|
| A | `signoff run signoff/papavol.toml` on a clean clone | commit 1203e84 | 2026-12-23 19:24 to 20:31 |
| C | `.ci/run` on a clean clone, nothing else running | commit 82fbbf2 | 2026-12-24 01:48 to 02:41 |
| F | `.ci/run` on a clean clone (the datasheet's curve run and `make longfft` ran beside it for 35 minutes) | commit 9dff842 | 2026-12-24 07:02 to 08:02 |
| G | `.ci/run` on a clean clone, nothing else running | commit 4d6af9c | 2026-12-24 08:15 to 09:00 |

The first cut's benches ran through a runner of their own, `scripts/bench.py DECK --corner C`, on the
netlists of 2026-12-22. That runner and several of its decks have since been removed, and every
bench now runs through `signoff sim`. A "scratch" run is plain ngspice on a copy of a sign-off run's
deck, with that run's header, cells and ngspice start-up file.

## Flow and benches

- **Junction areas missing from every device.** `scripts/netlist.sh` first wrote xschem's LVS
  netlist, whose device lines carry no ad, as, pd or ps, so no bench had junction capacitance or
  leakage. The fix netlists the simulation format (`top_subckt 1`) and turns xschem's commented
  top-level `.subckt` and `.ends` into a real subcircuit. The tap selector's VX load went from about
  30 fF to 45 to 55 fF (`tapsel_cvx.sp`, removed).
- **A trial schematic was netlisted as the committed one.** Given a relative schematic name, xschem
  found `xschem/papavol_amp.sch` through its library path before the trial copy in the current folder.
  Trial netlists are made from an absolute path, as `scripts/netlist.sh` does.
- **Decks carried their own corner headers**, and the kit's `.lib tt/ss/ff` sections left poly R and
  the capacitors at nominal. Decks now carry no models, and signoff writes each corner's fets, R and C.
- **Figures made without the kit's ngspice mode** (`ngbehavior=hsa`). Without it the first-cut runner
  settled the wake deck at ff in 18.8 us where sign-off oscillated (`scripts/bench.py wake --corner ff`,
  2026-12-23), and a plain rerun of a sign-off deck settled the tt dip case that sign-off showed
  oscillating. Every rerun is made with the start-up file of its run, and the model bench's decks take
  signoff's own.
- **Vectors lost between analyses** (THD bench, walk bench, the model's string deck). Vectors made after
  an analysis live in its plot, so results are made in the transient's plot or printed before the next
  analysis. The walk bench also printed `e`, ngspice's constant, for its step error.
- **`.param ln` broke a deck**, because `ln` is ngspice's logarithm. The parameter was renamed.
- **Stub switches gave wrong AC gains**, because ngspice's `sw` element kept its open state in `.ac`.
  Bench stubs are behavioural conductances and never part of the product.
- **THD bench: time step too small at 106 us.** The ideal amplifier of the early benches, a 1e6 VCVS
  with no pole, became a single-pole integrator (1e9 DC gain, 10 MHz gain-bandwidth).
- **Offset draws not repeatable with `set rndseed`.** The seed is set by `.option seed=N`, as signoff does.
- **The gm bench read 66 uS for 95 uS** (`signoff sim gm --corner tt`, 2026-12-23), because the deck's
  copies of the compensation capacitors were 28 x 28 um against the schematic's 33 x 33 um. With the
  schematic's size it read 92.2 uS, against 94.7 uS from the pair currents in a scratch copy.
- **A DC source would read the offset as gain in the walk bench.** At -24 dB the 0.5 V source gives
  31.5 mV out, so 1 mV of offset moves the gain by 0.27 dB. The source's sign is swapped 8 us into each
  code, and the gain is the change of the settled output over the change of the source.
- **The loop bench's mute step was partly the bench's** (22.4% at tt in CI). In mute each input reaches
  an output through its SEL9 switch alone, so the step current also drove the outputs directly. The bench
  draws the same current back out of that output, so the switch carries it as a series voltage step.
- **The wake bench read an output that never settled as 40 us**, which meets the limit. An output still
  leaving the 1% band in the last 2 us of the record now gives no figure.
- **A 3.2 pF clock load gave 30 ns CLK edges, not 10** (`signoff sim signoff/papavol.toml wake
  --corner tt --at rclk=1k --at cclk=3.2p`, 2026-12-23). The estimate left out the kit buffer's own
  output resistance. The row wake_slow_clock uses 1 kOhm and 1 pF, 9.3 ns at tt.
- **Test inputs were not committed**, because the project ignores `*.log`. The garbled and incomplete
  deck outputs of the model's tests are `.txt`.

## papavol_string and papavol_tapsel

- **Switch on-resistance 8.0 kOhm at ss with mismatch** (first cut MN 3 um, MP 4 um; limit 10 kOhm). At
  mid-supply at ss both devices are in moderate inversion, so Ron is steep in threshold. With MN 4/0.15
  and MP 5/0.35 it is 4.88 kOhm at ss (`bench.py benches/cell/tapsel_ron.sp --corner ss`) and 5.7 kOhm
  worst of 100 mismatched switches.
- **Off-leakage measured wrongly.** The current from the tap source included gmin to the rails. It is
  measured at VX, less its value with the taps at VX.

## papavol_bias

### Start-up and BOK

- **Zero state held**, because the first BOK detector compared two copies that both carried only
  leakage at zero current. A separate start-up node, preset high, fixed it.
- **BOK high during a VDD ramp.** In the first cut BOK followed VDD from 0.5 V, and at ss it was high at
  1.22 V with IBP at 78% of final. The start-up pull-up was switched by BOK and could lock in the wrong
  state, the replica tripped near 65% of the current, and nothing checked the supply's headroom. The fix
  is a start-up latch independent of BOK, a headroom check (BOK only once the beta multiplier's drain is
  up, at 1.35 V at tt, 1.56 V at ss and 1.17 V at ff in a 100 us ramp), a BOK gate fed by a copy of the
  reference current, and hysteresis on the detectors. `bias_startup.sp` (removed) then found no time
  point with BOK high and a current under 80% at any corner.
- **Apparent slow settling after PD falls** (0.93 of final at 10 us at ss) was trapezoidal ringing of
  the bench's ammeters. With Gear integration the bias settled to 1% in 1.7 to 2.2 us at ss.
- **Start-up drew 0.5 uA until BOK rose.** Its pull-up is switched by the latch, not by BOK, and draws
  33 pA at ff once started.
- **Replica sizing.** Six units never tripped and five left the comparators at mid-rail (1 uA of crowbar
  at ff), so four units with hysteresis are used.
- **Latch undefined in a slow ramp at ss.** A pfet_01v8 pull-up (1 V threshold at -40 C) left the start
  node at 0.37 VDD. The latch uses lvt devices where it needs them and a larger hold capacitor.
- **IBN spike of 19 times after PD falls**, from the start-up device MST at L 4 (11 times at L 8).
- **Comparator ratios off**, because a W 4 and a W 8 copy fall in different model bins. Only unit
  devices are used. **pfet_01v8 at L 20 stops the ss model** (Pclm error), so two L 10 devices are in
  series. **IBP compliance missed 2%** at ss with lvt output mirrors, and nfet_01v8 at L 8 fixed it.

### Headroom supervision

- **The 0 dB gain at DC says nothing about headroom.** A slow VDD ramp with a DC input (first version
  of `benches/cell/bias_headroom.sp`, 2026-12-23) kept the DC output within 0.01 dB down to 1.02 V at
  tt and 1.16 V at ss, because the loop gain at DC stays large with devices in triode. The bench steps
  VDD and measures the 1 kHz gain, where the loop gain is about 70 dB and falls as devices leave
  saturation. By that gain the
  amplifier of then worked down to 1.2 V at tt, 1.22 V at ss and 1.32 V at ff. In scratch .dc sweeps
  the CMFB tail MCMT left saturation at 1.61 V (ff), 1.55 V (tt) and 1.51 V (ss), and at ss the loaded
  output stage's MNAB_P was already in triode at 1.67 V.
- **Operating points at ss fail under about 1.25 V** (scratch op after alter at each VDD), so the bench
  runs only the .ac at each step.
- **An input-stage replica alone trips too low at ff.** A replica of Vgs(nfet_01v8_lvt) +
  Vsg(pfet_01v8_lvt) + tail rises at 1.56 V (ss), 1.38 V (tt) and 1.23 V (ff) in scratch trip runs,
  under the amplifier's least working supply at ff. The lvt thresholds fall by about 0.4 V from ss,
  -40 C to ff, 85 C, and a PTAT term cannot make up for it within 1.62 V at ss. A second detector was
  added, a floor made of a long pfet_01v8 diode (0.42/16) in strong inversion on the PTAT current, whose
  Vsg is 1.42, 1.44 and 1.45 V at ss, tt and ff. BOK needs both.
- **The first replica tripped at 1.1 V at ss**, its wide, short diodes in weak inversion. Narrow
  diodes at L 3.5 to 4 were sized by the ss trip (L 3 gave 1.53 V, L 4 gave 1.56 V).
- **Headroom check tripped 31 mV under the minimum supply at ss**, fixed by a divider of 1/76 of a unit
  against 2 units.
- **Re-arming only through PD.** MQR pulls Q low while H (no headroom) is high, and on the return MSU
  pulls S up if the reference has stopped. Bias-alone dips with 1 us and 10 ns edges and a 1 ms return
  restart at tt, ss and ff (`bias_trip`, dip_restart_fail = 0).

### Mismatch and fast supply falls

- **BOK never rose in one of 40 draws at tt** (`bias_trip --corner tt --samples 10`, 2026-12-23). The
  replica MNR had 4 units, so its trip fraction was 0.79 of the settled current, 21% of margin against
  about 8% of current mismatch (sigma) between the 8/2 lvt PMOS mirrors. MNR has 3 units (30% of
  margin), and MPA, MPB and MPC are 16/4, which halves the mismatch.
- **H1's rise spread 24 mV (sigma) at ss and reached 1.607 V in 10 draws** (`bias_trip --corner ss
  --samples 10`, 2026-12-23). The replica diodes were 0.42/3.5 and 0.42/4. At 0.84/7 and 0.84/8 it rose
  at 1.506 to 1.558 V over 10 draws, sigma 17 mV.
- **At ss BOK stayed high through a 1 us fall to 0.6 V, and MUTE stayed low until the supply came back**
  (`wake_vdd_dip --corner ss`, 2026-12-23, commit 46417f7, dip_mute_unsafe = 1). K1 fell in time, but
  the NAND's pfet_01v8 pull-ups left H at 0.35 to 0.55 V while VDD fell through 1.2 to 1.0 V, too low for
  the NOR's nfet_01v8, and under 0.9 V no standard-threshold logic switches at ss. The NAND's PMOS, the
  NOR's NMOS on H, MQR and MI3's PMOS are lvt (each has zero Vds in PD). In a bias-alone 1 us dip BOK now
  falls at 1.13 V (ss), 0.98 V (tt) and 1.04 V (ff) (scratch, 2026-12-23).

### Supply cases on the whole macro

- **The dip case oscillated in common mode at tt before the dip** (`wake_vdd_dip` at tt, 2026-12-23,
  0.47 to 1.55 V). This was the amplifier's limit cycle (Papavol design review, R13), while BOK, the
  sequence and MUTE behaved. dip_pre_dev_pct prints the amplifier's state before the dip.
- **The 1 ms ramp and the dip take 30 minutes and more a corner** (2026-12-23, a 1.1 ms transient of the
  whole macro with its 1 MHz clock) with the sequencer as transistors. With the sequencer in mixed mode
  they took 1596 and 487 CPU-seconds at tt (`signoff sim signoff/papavol.toml wake_vdd_ramp --corner tt
  --samples 0` and `signoff sim tests/cases/design_runs.toml wake_vdd_dip --corner tt --samples 0`,
  2026-12-24 evening): the 1 ms ramp gave mute_early 0, ramp_mute_unsafe 0, MUTE released 13.94 us after
  BOK and a settled error of 0.067%, and the dip gave dip_mute_unsafe 0, dip_err_pct 0 and 13.22 us. At
  tt the 20 us ramp gave mute_early 0 and 13.46 us in 223 CPU-seconds, so its two rows run in CI at every
  corner. The 1 ms ramp and the dip stay outside CI for their time (about 4,800 and 1,460 CPU-seconds at
  three corners), and signoff/pending lists them.

## papavol_amp

### First cut

- **Outputs latched at VDD**, the folding source in triode. It was widened and the CMFB range set to
  0 to 48 uA.
- **Both current switches on at once**, from a loop gain of 9 through the two 1:3 mirrors. Limiters
  sized for 4I are in series with the mirrors, with replicas in the diode legs.
- **gm 27 to 50% high at the common-mode ends.** The pairs were in weak or moderate inversion, so 4x
  current gives more than 2x gm. Source degeneration with res_high_po (gm·Rs about 0.35) was added.
  The larger pairs of the second pass pushed the deviation to 20.4% at ff, and an n pair of 40/2 with
  5 kOhm of degeneration brought it to 14.1% (`benches/cell/amp_gm.sp`, removed, ff).
- **PD current 2.6 uA at ff**, because MPAB (pfet_01v8_lvt, L 0.35) had VDD across it in power-down.
  It is at L 1.
- **First loop-gain measurement wrong**, because the Cf path bypassed the break point. The loop is broken
  at the pair gates (`benches/cell/amp_pm.sp`, removed).
- **Gain collapse at ff**, with the p cascode pushed into triode. It became lvt, with VCP retuned.
- **No room for the class-AB control at ss** (0.11 V across it), because of the standard-Vt output NMOS's
  Vgs. The output NMOS and its replica are lvt. The class-AB bias stacks two Vgs and one Vdsat per
  branch, not the architecture's one Vgs and two Vdsat. This deviation is kept because it fits at ss
  with lvt devices whose bodies are tied to their sources (22 mV of saturation margin on MNAB and 6 mV
  on MCMT at ss, `bench.py benches/cell/amp_optable.sp --corner ss`, removed).
- **Common-mode oscillation in mute at ff**, from a pole at the CMFB mirror node. A small CMFB pair
  (2/2), 0.3 pF feed-forward across the sense resistors and a 12 uA CMFB tail damped it.
- **Offset 20.4 mV at ss, 10 of 90 samples over 10 mV** (first sign-off run). Shifting each device's
  threshold by 1 mV and weighting by the kit's mismatch gave an input-referred sigma of 3.03 mV at ss,
  from the folding sinks (1.94 mV), the p pair (1.49), the folding sources (1.29) and the n pair (1.23).
  With an n pair of 40/2, a p pair of 120/0.5, folding sinks of 144/8 on their own 24/8 diode and folding
  sources of 480/4 the sigma is 1.28 mV, worst of 30 seeds 6.3 mV (tt), 6.4 mV (ss) and 6.2 mV (ff)
  (`bench.py offset --seed 1..30`).
- **THD -77.3 dB at ff** (first sign-off run), from an open-loop DC gain of 60 dB with a 5 kOhm load per
  side on an output stage at 17 uA. With about 27 uA per side and a wider p cascode THD is -91.2 dB at
  ff, -96.1 at tt and -97.7 at ss (`bench.py thd`). The same output current brought the mute overshoot
  at ff from 9.5% to 6.4%.
- **Longer cascodes (L 4) made the mute overshoot 32% at ff** through the Ahuja compensation path, so
  L 2 was kept. Sink degeneration by resistor was rejected before it was built, because its own mismatch
  is 1.5 times the threshold term that it removes.

### Second cut: the common-mode loop repair

The second cut answered the review of the first cut (Papavol design review, R13 to R16 and R18) with
switch-current copies into the folding nodes and a split folding source.

- **A copy starved by a shared limiter latched the outputs at VDD** (scratch op at tt), since the
  limiter replica shared by a diode and its copy gave its current to the diode. The copy has its own
  (MNLIMC, MPLIMC).
- **Fixed folding sources too weak, outputs at VDD** (scratch op at tt), sized without the CMFB part's
  nominal current. The fixed part is 7 uA and the CMFB part 2.5 uA, with a range of 0 to 6 uA.
- **Output quiescent current 86 uA per side** (scratch op at tt), from class-AB replicas scaled for the
  old summing stage. Rescaled (MPD1 and MND1 at 1/14.5 and 1/11.5 of the outputs), it is 27 to 33 uA.
- **p cascode in triode at ff** (scratch op at ff, MPK Vds 0.05 V against Vdsat 0.09 V, mute overshoot
  13.6%). The lvt output PMOS has Vsg 0.43 V at ff, so its gate sits 1.55 V up while the cascode's
  source FT sat at 1.60 V. VCP's diode at L 0.8 and wider fixed sources (56/8) gave MPK 78 mV of margin
  at ff and 0% mute overshoot.
- **n switch on at VDD/2 at ss, and the n tail starved when it switches.** A ladder tap for VRN cannot
  serve both ss and ff. VRN and VRP come from replica diodes of the switches (about 0.1 V across the
  tail when switched, at every corner), and the n pair is 16/8.
- **Common-mode margin 59 degrees in mute at tt** (scratch loop run), 19 degrees lost to the input stage's
  common-mode response and 9 to the CMC node. CMC moved to smaller devices, and the switches are fully
  off at VDD/2 at tt.
- **Output common mode at VDD for 1.5 to 3 us after PD's release at ff** (`signoff sim wake --corner
  ff`, cm_exc_mv 991). The fixed sources' gates (2 x W 48 L 8 with a 200 kOhm, 0.8 pF filter) slewed from
  VDD at 2.3 uA for 3 us while the n tail and sinks were on in 0.5 us, so both switches conducted until
  the fixed sources came up. Shorter copies (L 1) made it worse. Fixed sources of 24/4, their diode at
  4.7 uA and a filter of 50 kOhm and 0.4 pF let the common mode settle 1 us after the release. A dip to
  0.17 V remains in the first 0.3 us.
- **Offset of the second cut** (`signoff sim offset --corner tt --samples 30`, 2026-12-23): worst 5.18 mV
  of 30, rms 2.29 mV at the output, no transient operating point.
- **Switch-current mirror nodes outside the rails.** In a scratch operating point of the gains deck (tt,
  code 0000) the p switch mirror's diode nodes sat at NSW -0.28 V and PCP 2.26 V, and two search methods
  found the n tail at 12.6 and 11.5 uA. An off switch's mirror diode carries only leakage, so its node is
  undefined. A bleed of about 50 nA into each diode (MNBL, nfet W 0.42 L 6 from IBN; MPBL, pfet W 0.42
  L 16 from IBP) defines it, both methods then agree within 10 uV, and gmin stepping converges in 856
  iterations. The bleeds add 0.69 uA to the n tail and about 0.4 uA to each top folding node, and are
  off in power-down (`make layout`, 17:31 UTC: DRC and LVS clean).

### Missed rows and their attempts

- **gain_source_cm, 0 dB gain at 0.1 or 0.9 VDD source common mode** (limit 0.01 dB, missed at ff).
  (1) First cut: 0.049 dB at ff with the source at 0.9 VDD, the p cascode out of saturation with the n
  pair at 4I. A lower VCP (LCPD 0.85), a 320/2 p cascode and the output current gave 0.0062 dB (`bench.py`).
  (2) Second cut: 0.014 dB at ff with the source at 0.1 VDD (`signoff sim gain_source_cm --corner ff`,
  2026-12-23; tt 0.0043, ss 0.0047). With the n pair off both branch currents rose by half the n tail,
  A moved up to 1.555 V, MPK kept 14 mV of margin and the loop gain at 1 kHz fell 2.5 times. Copying each
  switch current into both nodes of each side gave 0.0011 dB at tt and ff (scratch run), but this change
  of connections (commit 508463f) is not in the drawn core. (3) Run A read 0.0048 / 0.0056 / 0.0164 dB,
  and run F 0.0049 / 0.0056 / 0.0172 dB at tt / ss / ff.
- **wake_cm_source_vss and wake_cm_source_vdd, output common mode after a wake-up with the source at a
  rail** (limit 20 mV). (1) First cut: 111 to 221 mV from VDD/2 (`tests/cases/wake_source_rails.sp`,
  now `benches/wake_source_rails.sp`). (2) Second cut: the copies ran 4% short and the n tail lost
  1.8 uA when switched (scratch op with ideal strings read -44 and +177 mV at tt). Cascoded copy diodes
  (MPCDK, MNCDK), IBN mirrors at half density and VRN from a resistor over a replica gave 10.3 mV and
  15.8 mV at tt (`signoff sim wake_source_rails --corner tt`, 2026-12-23). (3) Run A read 28.1 / 37.0 /
  16.7 mV (VSS) and 8.0 / 38.4 / 10.5 mV (VDD). (4) The CMFB at twice the current (drawn core) read
  26.0 / 34.6 / 15.5 and 11.7 / 45.5 / 12.3 mV. (5) Run F read 27.8 / 36.8 / 16.1 and 8.7 / 39.3 /
  11.2 mV at tt / ss / ff.
- **mute_atten_dc, least attenuation at DC** (limit 90 dB, missed at ss and ff). (1) `signoff sim
  signoff/papavol.toml mute --corner tt --samples 0` (2026-12-23 10:05 UTC, commit 9436d50) read 86.6 dB
  at DC and 119.5 dB at 1 kHz. The seven mute codes are one circuit, yet the DC figure took two values,
  86.6 and 119.5 dB, according to how ngspice found the operating point, because the switch mirror nodes
  were barely defined with both switches off. (2) With the bleeds (the same command, ended 17:58 UTC)
  six codes read 93.8 dB and code 1100 90.3 dB, and with every point found by the transient method the
  same codes read 82.4 to 128.6 dB in a scratch copy. (3) Run A read 93.7 / 85.3 / 96.1 dB, and run C
  and run F 119.1 / 86.7 / 88.2 dB at tt / ss / ff.
- **R16's gm/Id of the pair devices at VDD/2** (at most 12 /V). The offset needs an input-referred sigma
  of about 1.6 mV. A pfet_01v8_lvt reaches gm/Id 12 at ss only at about 1.4 uA per um of W at L 0.35,
  and at L 0.5 and above its threshold of 0.66 to 0.69 V does not fit the ss stack. A p pair at gm/Id 12
  and L 0.35 to 0.5 therefore needs about 100 uA a device for the offset's area, against the 16 uA
  that the iq row leaves for both tails. (1) First cut: p pair 120/0.5, gm/Id 22.2 /V at ss (n pair
  25.6). (2) Second cut: p pair 70/0.5 with 2.2 kOhm of degeneration, n pair 16/8: p pair 20.1 / 21.6 /
  17.8 /V and n pair 11.6 / 14.2 / 10.3 /V at tt / ss / ff (`signoff sim tests/cases/design_runs.toml
  amp_op --corner tt,ss,ff --schematic --samples 0`, 2026-12-23 06:15 UTC, commit a93f146). (3) A 16/2 p
  pair gave 11.1 /V at tt and 8.8 at ff but no valid operating point at ss (Papavol design review, R26).
- **noise, stretch row** (limit 25 uVrms). The first cut gave 29 to 31 uVrms, dominated by the folding
  devices' flicker noise. Run C gave 27.0 / 25.1 / 28.6 uVrms at tt / ss / ff.
- **wake_step, stretch row** (limit 5 mV). The first cut gave 0.16 mV at ff, and its second pass 3.4 mV.
  The drawn core before the CMFB change gave 61.8 / 59.0 / 29.4 mV and after it 13.6 / 37.3 / 7.6 mV (the
  runs of the drawn core's common-mode repair, below). Run C gave 12.1 / 21.2 / 7.3 mV. With the wake
  bench at trtol=3 and trtol=1 ss read 80.1 and 83.5 mV, so the default step had under-read it, and run F
  gave 12.8 / 83.4 / 8.9 mV at tt / ss / ff.

## The drawn core

### DRC and extraction

- **mcon spacing in the resistor heads** (Magic `drc check` in drc(full) on the GDS of `make layout`,
  2026-12-23: 80 of mcon.2). The ladder was given L = 30 with 40 units, so each unit was 0.59 um long
  and neighbouring heads overlapped. L in the table is a resistor's whole length. Metals are painted
  before the contacts in every procedure, because a metal1 bridge painted over a contact area splits it.
- **li at the tap-ring corners** (240 of li.5). The ring's li was exactly as wide as its contacts. It is
  0.33 um wide over the 0.17 um contacts.
- **metal1 notch at a resistor head's via** (met1.2 at a 2.85 um head). The via pad left a 0.135 um gap
  beside the 0.23 um strap, so the via sits 0.3 um beyond the head.
- **Zero-width diffusion in half-micron units** (diff/tap.1, li.1, poly.4 and li.6 at MCN1 and MCN2,
  commit 4b25b84). The finger width W/(units x fingers) was computed in Tcl integer arithmetic, 1/2 = 0.
  The finger width and a resistor unit's length use double().
- **Coupling between a net's two halves** (`signoff extract signoff/papavol_amp.toml papavol_amp`,
  2026-12-23: FT_P-FT_N 108 fF, B_P-B_N 109 fF, A_P-A_N 98 fF, VIP-VIN 67 fF). Tracks were in name
  order, so each P net ran beside its N twin over the whole channel. The even places of the name order
  come first, then the odd ones, so twins sit half a channel apart.
- Magic counts metal4 over metal3 across a MIM capacitor's whole area (84 aF/um2), about 94 fF beside
  each 33 x 33 um capacitor and 63 fF beside each Cf, in parallel with the device (about 4%).
- A res_high_po cut into units carries a contact head at each end of each unit (about 0.7 kOhm at
  W 0.35), so RCM_P/N, RF and the ladder are about 5% above their schematic values and RRP about 3%.
- gm flatness, extracted against schematic (`signoff run signoff/papavol_amp.toml` and `signoff sim
  signoff/papavol_amp.toml gm --corner C --schematic`): 14.80 / 18.22 / 14.69% against 13.83 / 18.15 /
  14.25% at tt / ss / ff on commit a2ccebb, and 15.23 / 15.78 / 14.86% against 14.15 / 15.00 / 14.26% on
  commit 9436d50 (05:41 UTC). gm reads lower on the extraction, because the wiring adds to Cc.

### The common-mode loop on the drawn core

- **Common-mode overshoot 17 to 25% on the drawn core where the schematic had margin** (cm_stability,
  limit 8.8%). A scratch copy of the loop bench's .ac part (extracted core of commit ad67a35) gave
  common-mode margins in mute of 54.7 / 46.5 / 54.8 degrees at tt / ss / ff, against 72.6 / 67.5 / 73.0
  with the schematic's netlist and 71.2 at tt with every coupling capacitor removed. The wiring cost 18
  degrees. Removing one net's couplings at a time named the CMFB's mirror node CMN (6 degrees), CMC
  (4.5), the fixed sources' gate VPF (5.5, with 78 fF to OUTP and OUTN), and at ss in mute the n switch's
  copy node NCN (3.6, 42 fF to CMN).
- **Fixes**, each measured in the same scratch deck and then on a new extraction: (1) the CMFB at twice
  the current with the same gain; (2) MPSC and MCD at 3/2 instead of 6/4, together +10.7 degrees at tt in
  mute; (3) the CMFB's devices, sense resistors and filter at the left end of their rows next to the
  spines, CFF turned over so that VDD's spine lies between the outputs' (CMN 183 -> 106 fF, CMC 134 ->
  82 fF); (4) a free spine pitch and a free track on each side of the loop's nets, left in their places
  (moving them first in each channel raised the differential mute overshoot at ff from 7.79 to 8.70%).
  The core grew to 260.50 x 297.62 um (`signoff run signoff/papavol_amp.toml`: SIGNOFF PASS).
- **The loop bench on that core** (`signoff sim signoff/papavol.toml loop --corner tt,ss,ff --samples 0
  -j 3`, 2026-12-23 23:51 UTC) gave stability 5.88 / 4.91 / 7.43% and cm_stability 4.12 / 7.28 / 2.66%.
  iq rose from 130.9 to 134.8 uA at tt, and offset at tt read 9.50 mV worst of 30 (23:30 UTC). Which
  device takes which mismatch draw follows the extraction's device order, so single samples move by
  several mV between layouts while the spread stays.
- **Fix (1) withdrawn.** `.ci/run` on a clean clone of commit 89a4f98 (2026-12-24 00:31 UTC) read a
  step error of 0.1219 dB at ss sample 30, whose transient operating point at codes 0111 and above had
  both outputs at VDD with the CMFB at the end of its range. With the CMFB's currents of before (tail
  4 uA) the same deck found the right point, and at 8 uA it latched whatever the sizes of MPSC, MCD or
  the sense pair. The cause was not found, and fix (1) was undone (commit 82fbbf2). Run C read
  cm_stability 4.65 / 7.88 / 3.04% with margins of at least 69.9 / 63.9 / 70.7 degrees.
- **Attempts at cm_stability before the met figure.** (1) The second cut's repair gave 55 to 61 degrees
  and 9.3 to 19.7% over the codes on the extracted core (CI run of commit 7d6dead). (2) The mirror
  bleeds moved the ss step in mute from 11.7 to 7.5% (scratch, schematic), and run A read 17.2 / 22.1 /
  17.3%. (3) A later schematic (commits 508463f to 8a29b2b) with its own drawn core (commit 0c39534)
  read 1.90% on the schematic and 15.5% on its extraction at tt (`signoff sim signoff/papavol.toml loop
  --corner tt`, about 12:30 UTC), and was not merged. (4) The fixes above met the row.

## The logic and its flow

### RTL and reset

- **CODE unknown after reset** (Papavol design review, R19). `tests/rtl/tb_papavol_reset.sv` on the RTL
  of commit 7d6dead found 24 output bits unknown over 6 resets. The CODE register and its two samples
  had no reset. They reset to the mute code 1001 with MUTE, asynchronously on the counter's reset, and
  `bash tests/rtl/run.sh` found no unknown bit. The samples reset too, so that the first comparison
  after a wake-up compares known values on the transistors as well.
- **The gated-clock check counted two stray edges at the first CLK edge.** The kit's latch model inside
  dlclkp starts from x, so GCLK goes from 0 to x at the first rising edge. The check counts from the
  bench's first comparison.
- **A gate-level check of "PD sets the outputs at once" failed** (`tests/rtl/run.sh --gates`). The bench
  looked 1 ns after PD, and the routed path (port buffer, NOR, buffer, flip-flop) takes longer in
  unit-delay models. It looks 20 ns after PD, still long before the next clock edge.

### The flow

- **Yosys `check -assert` failed on every output**, because the kit cells were unknown blackboxes after
  mapping. The kit's Liberty is read with `read_liberty -lib` before mapping.
- **The flow stopped in the clock-tree step** (`couldn't read file ".../constraint.sdc   "`), because a
  comment after a make assignment leaves its spaces in the value. Comments in flow/config.mk stand alone.
- **logic_spice refused the routed netlist** (`input X of clkload0 is not connected`), because of the
  clock tree's dummy loads and the tie cell's unused output. An output left open gets a net of its own,
  and pin directions come from the Liberty blackboxes that Yosys reads.
- **The sequencer never left reset in the wake bench** (`signoff sim signoff/papavol.toml wake --corner
  tt`, 2026-12-23: PD's pin at 0.18 V). With the clock-gate cells in the RTL, Yosys listed SHORT second
  among papavol_ctrl's ports, and `scripts/logic_spice.py` wrote them in that order, so the PD pin was
  joined to SHORT. The ports are written in the order of the module's header.
- **The flow as set up.** ORFS runs once for each module (`scripts/flow.sh`), with the slow
  `sky130_fd_sc_hd__ss_100C_1v60` and fast `sky130_fd_sc_hd__ff_n40C_1v95` corners, which bound the
  macro's own, a 5% derate early and late, a hold margin of 0.2 ns, and timing repaired again after the
  clock tree against the built tree. CLK is timed at 100 ns with edges of 1 ns (hold) to 10 ns (setup).
  PD, BOK and VOCTL are asynchronous, with a 10 ns bound and no hold check. papavol_tapdec is timed
  against a virtual clock of the same period. The only electrical violations left are the two cells on
  the CLK pin's net, whose input sees the 10 ns edge against Liberty's 1.5 ns limit. The flow's `make
  lvs` is not run, because it fails as installed on sky130hd.

### The sequencer in simulation

- **The counter raced with a slow CLK edge** (Papavol design review, R20). The gated counter clock came
  from an and2_0 driving five flip-flops. The kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1) with a
  clkbuf_2 on each gated clock replaced it. With 30 ns CLK edges the counter released SHORT at 9.0 us
  and MUTE at 12.0 us after BOK (`signoff sim signoff/papavol.toml wake --corner tt --at rclk=1k --at
  cclk=3.2p`, 2026-12-23).
- **A flip-flop lost its state at a slow falling CLK edge at ss** (`signoff sim signoff/papavol.toml wake
  --corner ss --at rclk=1k --at cclk=1p`, 2026-12-23 10:20 UTC, a 15.2 ns edge). A dfrtp_1 with D high
  lost its state at a falling edge in a scratch deck of two flip-flops, since the kit's cells are
  characterised for edges of about 1.5 ns. The pin's clock goes through a kit clock buffer before any
  flip-flop, as the routed clock tree's root buffer does. The same case at tt then gave 15.84 us
  (10:08 UTC), where without the buffer MUTE came after 9.5 us for 14.5 (11:40 UTC).
- **The routed logic at ss with slow CLK edges never released SHORT** (`signoff sim signoff/papavol.toml
  wake --corner ss`, 2026-12-23 12:20 UTC). The routed logic alone (scratch decks, ss, the same pin
  network) counted at falling edges with a 5 ns largest step, lost counts with 20 ns and trtol=1, stopped
  at 1 with 20 ns and Gear, and counted 0 to 9 in order with a 0.5 ns step. A whole-macro run with a
  0.5 ns step is far longer than CI allows.
- **Miscounts at ff in mismatch samples** (`signoff sim signoff/papavol.toml wake --corner ss,ff
  --samples 10 -j 8`, 2026-12-24 00:15 to 00:31 UTC). At ss the ten samples woke in 16.18 to 16.21 us.
  At ff samples 2, 6 and 9 never released MUTE, sample 3 read 40 us and the others 7.5 to 13.5 us, where
  nominal ff gives 8.5 us. A scratch copy of ff sample 6 counted 1, 1, 1, 4, 6, 1 with the bench's 20 ns
  step and 1, 4, 6, 4, 6, 2 with 2 ns.
- **The miscount comes from the simulation, not from the logic.** In a scratch copy of ff sample 6
  cnt[1]'s flip-flop jumped to its other state within 0.27 ns, before its own clock pin had moved, with
  clock and D steady for 0.5 us, so Newton took the other solution of the latches. Sparse 1.3, Gear and
  breakpoints every 50 ps miscounted too, while trtol=1, 2 or 3 and reltol=1e-4 counted right.
- **trtol=3 is not enough** (`signoff sim signoff/papavol.toml wake --corner ss,ff --samples 10 -j 8`,
  2026-12-24 05:27 to 05:50 UTC, the bench at trtol=3). ss and its ten samples read 16.18 to 16.21 us.
  ff nominal read 15.55 us where run C had read 14.55 us on a miscount, samples 1 and 6 flipped the code
  register at falling edges, 9 and 10 stayed muted, and 8 released MUTE 1 us early.
- **trtol=1** (`signoff sim signoff/papavol.toml wake --corner ff --samples 10 -j 6` and `--corner ss
  --samples 0 -j 2`, 2026-12-24 06:02 to 06:18 UTC): ff nominal 15.548 us, samples 15.54 to 15.56 us
  except sample 8 (14.56 us, a count early), ss nominal 16.199 us, and no wake-up with the slow edge at
  ss, at 2.2 times the default's run time. The wake bench keeps trtol=1. walk and wake_source_rails keep
  the default, because their figures do not rest on the count. At tt on the slow edge (06:37 UTC) cnt[0]
  fell within one 0.33 ns step on each rising edge with its pins unchanged, and the counter went 0, 1, 0, 1.
- **Which case miscounts moves with the record.** The datasheet's curve run (`signoff sim
  tests/cases/design_runs.toml bode gm wake --corner tt,ss,ff --samples 0 -j 2 --out build/datasheet`,
  2026-12-24 07:04 to 07:37 UTC) read the slow-edge case as 16.21 us at ss (right), no value at tt and
  9.55 us at ff (MUTE at 8.5 us where the count gives 14.5 us). Run F read the same. wake_slow_clock
  stayed on signoff/pending until the sequencer ran in mixed mode.

### The sequencer in mixed mode

The whole-macro transients (wake, walk, wake_source_rails, wake_vdd_ramp, wake_vdd_dip) run
papavol_ctrl's routed interior as gate-level Icarus inside ngspice (d_cosim, the kit's zero-delay
models), built by `scripts/logic_cosim.py`. The 14 cells at the block's pins (the two clock buffers on
CLK, the input buffers on PD, BOK and VOCTL, the output buffers on CODE, MUTE and SHORT) stay
transistors, with the SPEF's wire capacitance and the Icarus cells' input capacitance as load.

- **The counter stepped one clock early with each CLK buffer bridged on its own.** The two clock
  buffers feed different parts of the interior, and with zero-delay models the delay chain's hold margin
  is gone, so one register saw the new count. Each pin now has one bridge into Icarus, and the interior
  clock tree runs in Icarus from it.
- **The operating point started with MUTE and SHORT low.** d_cosim holds every output at 0 during the
  operating point, so the core started unshorted and pd_vd_mv read 7.26 mV at tt. Outputs that are 1 in
  reset now cross through an inverting bridge, and `scripts/logic_cosim.py` reads the reset values from
  Icarus when it builds the model.
- **One Icarus simulation per ngspice process.** A second d_cosim instance or a second transient in the
  same run fails ("This VVP simulation has already run"). wake_source_rails therefore runs its two cases
  one after the other on one macro, with 70 us of power-down between them, and wake_vdd_ramp runs one
  ramp a run, set by `.param tramp` (1 ms by default, 20 us for its rows in CI).
- **The logic guard collapsed its time step at VOCTL edges with 10 ns CLK edges** ("timestep too small"
  at vv0#branch), in the transistor copy alone as well. KLU or Sparse 1.3, itl4=50, rshunt, Gear and
  slower VOCTL edges did not help, and abstol 1e-11 fixed tt but not ff. The deck runs at abstol 1e-10.
- **Mixed mode against transistor logic at tt** (`signoff sim signoff/papavol.toml wake --corner tt
  --samples 0`, both decks, 2026-12-24 evening): wake_us 15.850 against 15.846 us, MUTE at 14.502 us in
  both, step 12.77 against 12.83 mV, settled output 499.67 mV in both, about 117 against 390 CPU-seconds.
  ngspice sets trtol to 1 whenever XSPICE devices are present, which the transistor deck already used,
  so the analog figures did not move. At ss and ff mixed mode read 16.188 and 15.545 us, as run F did.
  An earlier trial had read 15.51 us in mixed mode. Four variants at tt did not reproduce it: the
  operating point with every d_cosim output at 0 (15.85 us), each clock buffer bridged on its own
  (14.85 us, MUTE 1 us early), the default trtol (15.847 us), and dac_bridge at its default 1 V high
  level (15.85 us). Its deck was not kept, so its cause is not known.
- **The slow CLK edge now wakes at every corner** (wake_slow_clock): 15.843 us at tt (14.4 ns at the
  pin), 16.209 us at ss and 15.565 us at ff.
- **The logic guard** (`benches/logic_guard.sp`, the routed logic alone as transistors with a 0.5 ns
  largest step and trtol=1 beside its Icarus run, 1 ns and 10 ns CLK edges) found no MUTE, SHORT or
  CODE edge that differs by more than 0.1 us at tt, ss or ff (12 Icarus edges each, 1974 CPU-seconds
  for the six runs).

## The model

The Python model (`model/papavol_model.py`) is fitted by the command bench `model`
(`model/model_bench.py`) from the block decks in `benches/model/` (the feedback network of each code,
the open-loop amplifier, and a closed-loop distortion record), and compared with the gains bench run on
the transistors. Each deck draws its own mismatch, so the model follows the transistors only at
nominal. The model keeps the magnitudes of the harmonics only, because at 1 kHz the record's third
harmonic is not in phase with the fundamental.

### Failures and fixes

- **`ac lin 2 1 1k` gave a scalar** (scratch, tt), because ngspice made one point of the two-point sweep.
  The deck runs two one-point `.ac` analyses.
- **Figures with six digits** (rin0 = 201343), because `echo "$&x"` ignores `numdgt`. The model's decks
  use `print` under `set numdgt=10`. The gains bench keeps six digits, a resolution of 1e-4 dB on a
  0.03 dB limit.
- **`.noise` aborted** ("no data saved for Noise analysis"), because a `save` line for four nodes left
  it nothing. The amplifier deck has no `save`.
- **The reference failed with "unknown subckt sky130_fd_sc_hd__nand2b_1"** (`signoff sim
  signoff/papavol.toml model --corner tt --samples 0`, 09:50 UTC). A command bench gets in
  $SIGNOFF_NETLIST only the cells of its cell list, while signoff adds a deck bench's kit cells itself.
  The bench first copied the kit cells into its folder. It now names them in its cell list, so signoff
  supplies them, and it stops before any simulation when a deck uses a kit cell that the netlist lacks.
- **Model THD 0.12 dB under the record at ss** (`signoff sim signoff/papavol.toml model --corner ss,ff
  --samples 0 -j 2`, 09:52 UTC: -97.36 against -97.24 dB), because a polynomial to v^5 has no 7th
  harmonic. To v^7 the model lies within 0.03 dB of the record at tt, ss and ff.
- **Long records at 2 Vpp out at every code were not physical**, since -24 dB would need a 32 Vpp
  source. `make longfft` uses the THD bench's source (2 Vpp differential) at every code.
- **Model THD optimistic under the fitted level** (open). At tt with the THD bench's source the
  transistors gave -102.51 dB at code 0001 and -106.36 dB at code 0010 (`signoff sim
  signoff/papavol.toml thd --corner tt --samples 0 --at c0=1` and `--at c1=1`, 12:35 UTC), where the
  model says -104.00 and -109.40 dB. The third harmonic falls by only 1.55 dB for 3 dB less level, a
  behaviour of the class-AB output stage that a power series fitted at one level cannot follow. Fits at
  two levels (least squares to orders 5, 7 and 9, and exact fits of harmonics 2 to 5 or 2 to 7 with
  orders 9 and 13) each missed the 2 Vpp THD by 0.3 to 4 dB or raised the unfitted harmonics. The model
  keeps the one-level fit, exact at the specification's level, and the long records say that it is
  optimistic under it. THD+N is not affected, since the noise is 15 to 25 dB larger.
- **KLU stopped the model's noise** (run A: "Noise simulation is not (yet) supported with 'option
  KLU'"). The model's decks and the noise bench run on Sparse 1.3.

### Checks against the transistors

The model bench of `make longfft` (`signoff sim signoff/papavol.toml model --corner tt,ss,ff --samples
0 -j 2 --out build/sim/longfft`, 12:45 UTC) against the benches' own runs (thd at ss and ff 12:27 UTC,
noise 12:11 UTC, thd at tt 09:41 UTC):

| corner | step error, model / gains bench, dB | THD, model / thd bench, dB | noise, model / noise bench, uVrms |
|---|---|---|---|
| tt | 0.02552 / 0.0255 | -99.57 / -99.57 | 26.25 / 26.23 |
| ss | 0.02554 / 0.0255 | -97.26 / -97.23 | 24.30 / 24.48 |
| ff | 0.02562 / 0.0255 | -88.78 / -88.80 | 27.64 / 27.61 |

The planted fault `tests/faults/model_tap_transposed.patch` moves code 0100's tap from node 134 to 143.
On a patched copy model.step_err_max_db read 0.69996 dB at tt (09:58 UTC), and signoff's own fault run
of a scratch configuration (`signoff run ... --only faults -j 2`, 10:00 UTC) failed model_step_error
at 0.700105 dB at ff. model.step_agree_db stayed at 5e-5 to 1.2e-4 dB, since the reference sees the same
string.

## Simulation and CI time

### Operating points

- **Every gains point fails ngspice's first Newton iteration**, even from a .nodeset of 77 nodes at
  their solution, with rshunt = 1e12, or with an ideal bias (scratch copies of run C's tt sample 1). The
  closed loop of amplifier, strings and tap switches is what Newton cannot take from a cold start.
  Dynamic gmin stepping then stalls near gmin = 7.5e-8 at most codes, and true gmin stepping or the
  transient fallback ends it. In the CI run of commit 355b131 the gains bench alone took 37 minutes.
- **Fixes kept.** `option noopiter` skips the first iteration (gains identical to 1e-7 dB), and the
  gains bench has no mute point: 87 to 99 s a run at tt against about 150 s (`signoff sim
  signoff/papavol.toml gains --corner tt --samples 2 -j 2`, 23:30 UTC). The gains bench on KLU read all
  90 samples within 7e-7 dB of run C's, worst 0.0350474 dB (`signoff sim signoff/papavol.toml gains
  --corner tt,ss,ff -j 8`, 2026-12-24 06:18 to 06:36 UTC).
- **Fixes not kept.** Going straight to the transient operating point (`optran 0 0 0 ...`) halved the
  tt run, but ss samples stalled for over 6 minutes at one code (sign-off runs of 18:34 and 19:00 UTC).
  gminsteps=0 and srcsteps=0 moved the loop bench's common-mode overshoot at ss code 1000 from 7.36 to
  8.08%, because a transient operating point is not settled to that bench's resolution.
- **KLU for every simulation broke three rows** (run A). ngspice runs no .noise under KLU, so the model
  and noise benches gave no value, and ss sample 30 of the gains bench lost its operating point ("Transient
  op failed, timestep too small"), which Sparse 1.3 finds (0.0272 dB in a scratch copy). KLU is set in
  the control section of the decks that ran with it everywhere in that run (commit cf47faa).
- **The offset deck on KLU lost ss sample 6's operating point** (run C, its one failing item). Sparse 1.3
  found it (4.917 mV, scratch), and KLU with `noopiter` did not. The offset bench runs on Sparse 1.3, and
  all 90 samples (`signoff sim signoff/papavol.toml offset --corner tt,ss,ff -j 8`, 02:43 to 02:46 UTC)
  read 7.55 mV worst.

- **Operating points seeded from a power-up transient.** Each static bench (gains, offset, iq, loop,
  gain_source_cm, mute) first runs a short power-up transient with `uic`, sets a .nodeset of every
  amplifier, bias and output node from its last point, and then finds each operating point by Newton,
  with ngspice's transient fallback switched off (`optran 1 1 1 0 10u 0`), so that a point that does
  not converge voids the run instead of being taken from a transient. In the sign-off run of commit
  ec646c0 (`.ci/run` on a clean clone, 2026-12-24 22:50 UTC) the offset bench's 90 samples all
  converged (7.55 mV worst, as in run F) and no log of gains or offset showed a transient fallback, but
  the gains bench found no operating point at code 0101 in tt sample 7 and at code 1000 in tt sample 18
  ("Too many iterations without convergence"), so those two samples gave no step error. The gains
  bench went back to gmin stepping at once with the transient fallback (commit 5362329), which gave
  every sample a figure in runs F and G. A seed for each code, from a transient that steps through the
  codes, was tried at ff on 30 samples and not in a sign-off run.

- **Why Newton fails on this core.** The bias generator alone converges by Newton in 56 iterations and
  the tap decoder in 33; the amplifier alone fails, extracted or schematic, with ideal bias voltages,
  open loop or in feedback. Iterates run away on nodes held only by subthreshold and leakage currents
  (FT_N at -2371 V, PSW at -371 V, PCX at 124 V in the failure dumps): the switch-current copies (PSW,
  NSW, PCP, PCX, NCN, NCX, PMS*, NMS*) and the folding, output and CMFB nodes. A fixed .nodeset does
  not carry across corners (tt values fail at ss, and the outputs at VDD/2 instead of 0.78 V fail), and
  even seeds within 0.5 mV fail at code 0111 in some ff samples; rshunt of 1e10 to 1e11 Ohm helps
  gains but broke mute at tt code 1010. The fix belongs in the circuit (a defined DC current in the
  switch mirrors, and no second operating point with the outputs at VDD at codes 0111 and up).
  `.options optran` and `option nooptran` are ignored by this ngspice; `optran 1 1 1 0 10u 0` in the
  control section removes the transient fallback. The mute DC figure read at 1 Hz from a converged
  point is 119.14 / 118.81 / 108.73 dB at tt / ss / ff, where .tf read 119.1 / 86.7 / 88.2, and at tt
  the two-point .op check (+-50 mV) agrees with it within 0.00017 dB (scratch runs under
  build/sim/opconv, 2026-12-24 evening).

### CI time

- **CI of commit 355b131 failed on time, not on a figure.** A sign-off run on a clean clone (16:42 to
  18:20 UTC, 5586 s in spec) left function, stability, cm_stability and wake_cm_source_vss and _vdd
  without a value ("ngspice had not finished after 30 minutes"). Eight runs shared eight cores, and no
  deck's cost had been measured under that load. The whole macro holds about 1,900 transistors (1,062
  in the routed logic) and 7,400 R and C, and one Newton iteration costs about 11 ms.
- **Measured fixes** (scratch copies of that run's decks, tt). KLU ran walk's first 30 us in 136 s
  against 203 s. The loop bench's largest step of 2, 5 and 20 ns read the mute overshoot as 5.35, 5.64
  and 9.12%, so 5 ns was kept, and its records went from 10 to 6 us (within 0.004%, 402 s against 729 s).
  walk and wake_source_rails run with a 100 ns largest step, since their figures are 2 us averages.
- **The wake record went from 50 to 30 us** (scratch copy of the tt run at trtol=1: 285 s against 407 s
  for 45 us), with 5 us of power-down and 25 us after the release. A wake-up later than 23 us gives no
  figure, which is stricter than the 40 us limit.
- **CPU by bench.** Run C's runs summed to 20,700 s of CPU in 2803 s of spec (gains 9774, wake 3203,
  walk 2036, loop 1759, wake_source_rails 994, offset 832, mute 692, thd 451), and `.ci/run` of the same
  circuit (commit 23cd45b) took 68 minutes on CI's machine. Run F took 3294 s in spec (gains 11,504 s of
  CPU, wake 4998, walk 2105, loop 1998, offset 1477, wake_source_rails 1031), so the wake bench at
  trtol=1 took back what KLU saved on gains. Run G took 2380 s in spec, with every figure as run F's.
  signoff starts the runs in the order of the rows, so the gains bench's 90 runs come first.

### Crossings of the ranges

`signoff sim tests/cases/design_runs.toml gains tapsel_ron gm startup --corner C --samples 0 -j 1`
(2026-12-23, 06:00 to 07:30 UTC, commit a93f146 and later, the extracted amplifier) found no block
that stopped working at a crossing beyond the three corners. The whole macro's wake bench was not run
at the crossings.

| crossing | step error, dB | switch Ron, kOhm | gm flatness, % | start-up, us |
|---|---|---|---|---|
| ss devices, -40 C, 1.98 V | 0.0255 | 1.58 | 15.3 | 1.94 |
| ff devices, 85 C, 1.62 V | 0.0256 | 1.64 | 13.5 | 1.67 |
| ss devices with low R and C (1.62 V, -40 C) | 0.0255 | 4.88 | 14.6 | 2.39 |
| ff devices with high R and C (1.98 V, 85 C) | 0.0255 | 1.13 | 13.0 | 1.84 |
