# Papavol design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that made
them. In the first cut's notes `bench.py DECK --corner C` is `python3 scripts/bench.py DECK --corner C`
on the first-cut netlists of 2026-12-22 (that runner is gone: benches run through `signoff sim`).

## Flow and benches

- **Junction areas missing from every device.** `scripts/netlist.sh` first wrote xschem's LVS netlist
  (`lvs_netlist 1`), whose device lines carry no ad/as/pd/ps, so the models took zero junction area:
  no junction capacitance or leakage in any bench. Cause: the kit symbols' `lvs_format` drops them.
  Fix: netlist the simulation format (`top_subckt 1`) and turn xschem's commented top-level
  `**.subckt`/`**.ends` into a real subcircuit. The tap selector's VX load went from about 30 fF to
  45 to 55 fF with junctions (`tapsel_cvx.sp`).
- **Yosys `check -assert` failed on every output.** Cause: after mapping, the kit cells were unknown
  blackboxes, so their outputs looked undriven. Fix: `read_liberty -lib` of the kit's Liberty before
  mapping.
- **Flip-flops of the kit would not load in the bench runner** (`unknown subckt ... special_nfet_01v8`).
  Cause: sky130_fd_sc_hd's flip-flops use the kit's special devices, which live in the discrete corner
  files. Fix: the runner includes `corners/<proc>.spice`, its `specialized_cells.spice` and the rescap
  files, as signoff's own runs do.
- **THD bench: timestep too small at 106 us.** Cause: the floor's ideal amplifier was a 1e6 VCVS with
  no pole, a stiff loop around the string's capacitance. Fix: a single-pole integrator (1e9 DC gain,
  10 MHz gain-bandwidth).
- **THD bench: vectors lost.** `let const.h[...]` failed once the harmonic vectors had been made after
  the transient (they lived in the transient's plot). Fix: use them in the current plot.
- **Stub switches for bench development gave wrong AC gains.** ngspice's `sw` element kept its
  open state in `.ac`. Cause: hysteresis state. Fix (stub only, never part of the product):
  behavioural conductances.
- **Decks for the leaf cells carried their own corner headers**, with poly R and caps left at nominal
  by the kit's `.lib tt/ss/ff` sections. Cause: the combined library's corner sections keep
  res_nom/cap_nom. Fix: one runner, `scripts/bench.py`, writes the specification's corners
  (fets, R and C) for every deck; decks carry no models.

- **Sequencer never left reset in the wake bench** (2026-12-23, `signoff sim signoff/papavol.toml wake
  --corner tt`: MUTE and SHORT high to the end, PD's pin at 0.18 V instead of 0). Cause: with the
  clock-gate cells in the RTL, Yosys listed SHORT second among papavol_ctrl's ports, and
  `scripts/logic_spice.py` wrote the ports in Yosys's order, so papavol.spice joined the PD pin to the
  SHORT output. Fix: the script writes the ports in the order of the module's header in rtl/.

## papavol_string and papavol_tapsel

- **Switch on-resistance 8.0 kOhm at ss with mismatch** (first cut MN 3 um, MP 4 um; limit 10 kOhm).
  Cause: at mid-supply at ss both devices are in moderate inversion, so Ron is steep in threshold.
  Fix: MN 4/0.15, MP 5/0.35: 4.88 kOhm at ss (`bench.py benches/cell/tapsel_ron.sp --corner ss`),
  5.7 kOhm worst of 100 mismatched switches.
- **Off-leakage measured wrongly.** Cause: the current from the tap source included gmin to the rails.
  Fix: measure at VX, less its value with the taps at VX.
- **`.param ln` broke a deck.** `ln` is ngspice's logarithm. Fix: renamed.

## papavol_bias

- **Zero state held.** The first BOK detector compared two copies that both carried only leakage in
  the zero-current state, so the start-up stayed off. Fix: a separate start-up node, preset high.
- **BOK high during a VDD ramp** (first cut: BOK followed VDD from 0.5 V; at ss it was high at 1.22 V
  with IBP at 78% of final: review R9 broken). Cause: the start-up pull-up was switched by BOK and
  could lock in the wrong state; the replica tripped near 65% of the current; nothing checked the
  supply's headroom. Fix: a start-up latch independent of BOK, a headroom check (BOK only once the
  beta multiplier's drain is up: 1.35 V at tt, 1.56 V at ss, 1.17 V at ff in a 100 us ramp), a BOK
  gate fed by a copy of the reference current, and hysteresis on the detectors. 0 time points with BOK
  high and a current under 80%, at every corner (`bias_startup.sp`).
- **Apparent slow settling after PD falls** (0.93 of final at 10 us at ss). Cause: trapezoidal
  ringing of the ammeters' currents in the bench; the circuit had settled. Fix: gear integration in
  that deck: 1.7 to 2.2 us to 1% at ss.
- **Start-up drew 0.5 uA until BOK rose.** Cause: its pull-up was switched by BOK. Fix: switched by
  the latch; 33 pA at ff once started.
- **Replica sizing:** 6 units (0.955 of the current) never tripped, 5 units left the comparators at
  mid-rail (1 uA of crowbar at ff). Fix: 4 units plus hysteresis, with the headroom check and a delay
  supplying the 80% condition.
- **Latch undefined in a slow ramp at ss.** A pfet_01v8 pull-up (1 V threshold at -40 C) left the start
  node at 0.37 VDD. Fix: lvt devices where the latch needs them, a larger hold capacitor.
- **Headroom check tripped 31 mV under the minimum supply at ss.** Fix: 1/76 of a unit against 2 units
  (1.56 V at ss).
- **IBN spike of 19x after PD falls.** Cause: start-up device MST at L 4. Fix: L 8 (11x).
- **Comparator ratios off** (a W 4 copy gave 0.61 of a W 8 one). Cause: different model bins. Fix:
  unit devices only.
- **pfet_01v8 at L 20 stops the ss model** (Pclm error). Fix: two L 10 devices in series.
- **IBP compliance** missed 2% with lvt output mirrors at ss. Fix: nfet_01v8 at L 8.

## papavol_amp

First cut, then a second pass. Figures of the second pass are on the committed netlist, through
`scripts/bench.py` at the corner named.

- **Outputs latched at VDD.** Cause: the folding source could not give 24 uA + 2I while in triode.
  Fix: wider folding source, raised cascode bias, a CMFB range of 0 to 48 uA (+-3I per side), which
  also answers the second reading's case 1 (`doc/design_review.rst`).
- **Both current switches on at once, currents running away.** Cause: a loop gain of 9 through the
  two 1:3 mirrors. Fix: limiters sized for 4I in series with the mirrors, with replicas in the diode
  legs (not shown in the architecture's plan; noted as a deviation).
- **gm 27 to 50% high at the common-mode extremes.** Cause: pairs in weak or moderate inversion, so 4x
  current gives more than 2x gm. Fix: source degeneration with res_high_po, gm Rs about 0.35. Later the
  larger pairs of the second pass pushed gm_dev to 20.4% at ff; n pair 40/2 and 5 kOhm of degeneration
  brought it to 14.1% (`benches/cell/amp_gm.sp`, ff).
- **PD current 2.6 uA at ff.** Cause: the class-AB device MPAB (pfet_01v8_lvt, L 0.35) had VDD across it
  in power-down. Fix: L 1.
- **First loop-gain measurement wrong.** Cause: the Cf path bypassed the break point. Fix: break at the
  pair gates (`benches/cell/amp_pm.sp` with a netlist variant that brings the gates out).
- **Gain collapse at ff.** Cause: the output-PMOS gate node near VDD pushed the p cascode into triode.
  Fix: lvt p cascode, retuned VCP, wider folding source.
- **No room for the class-AB control at ss** (0.11 V across it). Cause: the standard-Vt output NMOS's
  Vgs. Fix: lvt output NMOS and replica. The class-AB bias stacks two Vgs and one Vdsat per branch,
  not the architecture's one Vgs and two Vdsat: a deviation, kept because it fits at ss with lvt
  devices whose bodies are tied to their sources (22 mV of saturation margin left on MNAB at ss, see
  the table below).
- **Common-mode oscillation in mute at ff.** Cause: a fast CM loop with a pole at the CMFB mirror node.
  Fix: a small CMFB pair (2/2), 0.3 pF feed-forward across the sense resistors, CMFB tail 12 uA.
- **Offset 20.4 mV at ss, 10 of 90 samples over 10 mV** (first sign-off run). Cause: input-referred
  sigma 3.03 mV at ss, from the folding sinks (1.94 mV), the p pair (1.49), the folding sources (1.29)
  and the n pair (1.23), found by shifting each device's threshold by 1 mV and weighting by the kit's
  mismatch. Fix: n pair 40/2, p pair 120/0.5, folding sinks 144/8 on their own 24/8 diode, folding
  sources 480/4: sigma 1.28 mV, worst of 30 seeds 6.3 mV (tt), 6.4 mV (ss), 6.2 mV (ff)
  (`bench.py offset --seed 1..30`).
- **THD -77.3 dB at ff** (first sign-off run). Cause: open-loop DC gain of 60 dB at ff, a 5 kOhm load
  per side on an output stage at 17 uA. Fix: output quiescent current about 27 uA per side (QAB 24),
  wider p cascode: -91.2 dB at ff, -96.1 tt, -97.7 ss (`bench.py thd`).
- **Mute overshoot 9.5% at ff** (review R5 row, limit 8.8%). Fix: the same output current: 6.4%.
- **0 dB gain moved by 0.049 dB at 0.9 VDD source common mode at ff** (review R7). Cause: the p cascode
  left saturation with the n pair at 4I, and low loop gain. Fix: lower VCP (LCPD 0.85), p cascode
  320/2, output current: 0.0062 dB.
- **Longer cascodes (L 4) made the mute overshoot 32% at ff.** Cause: slower cascodes in the Ahuja
  compensation path. Fix: kept L 2.
- **Larger input pairs raised the mute overshoot to 11.1% at ff.** Cause: more input capacitance on the
  Rf || Cf feedback. Fix: came back with the VCN and output-current changes.
- **Sink degeneration by resistor rejected before building:** the resistor's own mismatch term (about
  0.41% on 50 mV) is 1.5 times the threshold term it removes. Longer sinks instead.
- **Offset draws not repeatable with `set rndseed`.** Fix: `.option seed=N`, one run per seed (as the
  runner and signoff do).

### Open on papavol_amp

- **Output common mode at an extreme source common mode.** With both inputs at VSS or at VDD the
  output common mode settles 111 to 221 mV from VDD/2 (ss 115/111 mV, ff 205/221 mV, source at VSS/VDD;
  `tests/cases/wake_source_rails.sp`). It does not latch at the rail, but the CMFB's loop gain is low
  (30 to 40 mV of common-mode error even at VDD/2 source common mode). Next step: more CMFB gain
  (a folded CMFB amplifier or a larger sense pair's gm against the folding sources), checked against
  the mute margin at ff.
- **Noise 29 to 31 uVrms** against the 25 uVrms stretch row; the flicker of the folding devices
  dominated in the first cut; no per-device breakdown of the second pass yet.
- **Supply current:** chip iq 141.6 uA at tt (limit 160, the architecture's design target 130).
- **Saturation margins at ss:** MNAB 22 mV, CMFB tail MCMT 6 mV.
- **Wake step at ff** rose from 0.16 mV to 3.4 mV with the second pass (stretch limit 5 mV); cause not
  found yet.

### Operating points of papavol_amp at ss (review R3)

From `python3 scripts/bench.py benches/cell/amp_optable.sp --corner ss` (1.62 V, -40 C, ideal 4 uA
bias currents, 0 dB closed loop, source at VDD/2). Margin is |Vds| - |Vdsat|.

| device | W/L | Id uA | Vgs | Vds | Vth | Vdsat | gm uS | margin mV |
|---|---|---|---|---|---|---|---|---|
| MN1 n pair lvt | 40/2 | 4.14 | 0.500 | 1.098 | 0.533 | 0.040 | 105.9 | 1058 |
| MP1 p pair lvt | 120/0.5 | 3.90 | 0.521 | 1.120 | 0.665 | 0.035 | 86.5 | 1085 |
| MNT n tail | 12/2 | 8.07 | 0.703 | 0.295 | 0.635 | 0.084 | 154 | 211 |
| MPT p tail | 24/2 | 7.59 | 1.260 | 0.260 | 1.163 | 0.114 | 110 | 145 |
| MPS folding source | 480/4 | 23.7 | 1.202 | 0.204 | 1.173 | 0.071 | 463 | 133 |
| MPK p cascode lvt | 320/2 | 19.6 | 0.756 | 0.634 | 0.746 | 0.066 | 380 | 569 |
| MNS folding sink | 144/8 | 23.5 | 0.674 | 0.219 | 0.609 | 0.082 | 442 | 136 |
| MNK n cascode | 40/2 | 19.6 | 0.734 | 0.427 | 0.686 | 0.075 | 411 | 352 |
| MPAB class-AB p | 24/1 | 1.86 | 0.678 | 0.135 | 0.688 | 0.058 | 36 | 78 |
| MNAB class-AB n | 3.5/0.5 | 17.7 | 0.709 | 0.134 | 0.601 | 0.112 | 236 | 22 |
| MPO output PMOS lvt | 24/1 | 27.5 | 0.838 | 0.792 | 0.688 | 0.151 | 304 | 641 |
| MNO output NMOS lvt | 10/0.5 | 27.4 | 0.646 | 0.826 | 0.597 | 0.078 | 508 | 748 |
| MCM1 CMFB pair | 2/2 | 6.05 | 0.736 | 0.327 | 0.560 | 0.154 | 60 | 173 |
| MCMT CMFB tail | 18/2 | 10.9 | 0.703 | 0.090 | 0.635 | 0.084 | 196 | 6 |

## Found in the sign-off run of 2026-12-23 00:04

- **Wake-up never settles at ff** (`wake_time` 70 us, limit 40). After MUTE's release the output
  common mode swings from 0.29 V to 1.82 V and the differential output from 0.29 V to 0.51 V, with the
  0.5 V DC input (`scripts/bench.py wake --corner ff`, diagnosed with extra measures in a copy of the
  deck). Cause, as far as found: the common-mode loop of papavol_amp is unstable in large signal at ff;
  the first cut had already shown a CM oscillation in mute at ff, damped then by a smaller CMFB pair,
  feed-forward across the sense resistors and a larger CMFB tail. Why the designers' runs missed it:
  the project's runner ran ngspice without the kit's start-up settings, and the same deck and netlist
  settle in 18.8 us in that mode; under `ngbehavior=hsa` (the kit's and sign-off's mode) they oscillate.
  Fix of the runner: `scripts/bench.py` now writes the same `.spiceinit` as sign-off. Fix of the
  circuit: open (next step: the CM loop's phase margin measured at ff with the output at 0.5 V DC
  differential, then its compensation). The figures of the helpers' runs above were made without
  `ngbehavior=hsa`; the sign-off figures in the README were made with it and agree with them on every
  other row.
- **Three quick tries on the ff wake-up oscillation** (2026-12-23, `scripts/bench.py` on a copy of the
  wake deck with common-mode measures, ff, trial netlists from `scripts/gen_papavol_amp.py` in a scratch
  folder; none committed): CM sense feed-forward capacitors 4x (CCM 24), CMFB tail 8 uA instead of 12
  (ICM 8), output quiescent current lower (QAB 20). All three still oscillate: output common mode
  0.14..1.86 V, 0.17..1.95 V and 0.28..1.83 V over 70..80 us, wake 70 us. The cause is not in those
  three knobs alone; the next step is a measurement of the CM loop's gain and phase at ff with the
  outputs at 0.5 V DC differential, in the kit's ngspice mode.
- **A trial schematic netlisted as the committed one.** xschem, given a relative schematic name,
  found `xschem/papavol_amp.sch` through its library path before the trial copy in the current folder.
  Fix: an absolute path (as `scripts/netlist.sh` already gives).

## Second cut (2026-12-23): corners, mismatch and the drawn amplifier

### Logic, benches and flow

- **The sequencer's counter raced with a slow CLK edge** (review R20). Cause: the gated counter clock
  came from an and2_0 driving five flip-flops. Fix: the kit's clock-gate cell
  (sky130_fd_sc_hd__dlclkp_1) and a clkbuf_2 on each gated clock, instantiated in `rtl/papavol_ctrl.sv`
  (Icarus simulates them from the kit's Verilog models). With 30 ns CLK edges at the pin the counter
  released SHORT at 9.0 us and MUTE at 12.0 us after BOK's rise, on count (`signoff sim
  signoff/papavol.toml wake --corner tt --at rclk=1k --at cclk=3.2p`, 2026-12-23, first-cut
  amplifier). The row wake_slow_clock uses 1 kOhm and 1 pF: 9.3 ns at tt (same command with
  cclk=1p).
- **A 3.2 pF clock load gave 30 ns edges, not 10** (the same run): the estimate left out the kit
  buffer's own output resistance. Fix: 1 pF.
- **The walk bench printed e for its step error** (`signoff sim signoff/papavol.toml walk --corner
  tt`, 2026-12-23). Cause: vectors made with `const.` prefixes after the transient, and a variable
  named e (ngspice's constant). Fix: vectors in the transient's plot, the variable renamed.
- **A DC source would read the offset as gain in the walk bench**: at -24 dB the 0.5 V source gives
  31.5 mV out, so 1 mV of offset moves the gain by 0.27 dB. Fix: the source's sign is swapped 8 us
  into each code and the gain is the change of the settled output over the change of the source.
- **The gains bench takes 3 to 7 minutes a sample on the repaired amplifier** (the CI run's logs,
  2026-12-23: of ten operating points a sample, dynamic gmin stepping fails on nine and five end as
  transient operating points). Cause: the switch-current copies form loops that Newton does not
  converge through from the kit's initial guess (see papavol_amp below). Not fixed: the figures are
  those of the transient operating points, which the benches accept as ngspice gives them; a faster,
  converging operating point is open.
- **The 1 ms supply ramp and the dip took 30 minutes and more a corner** (the bias designer's runs,
  2026-12-23: a 1.1 ms transient of the whole macro with its 1 MHz clock; the bench asked for a
  150-minute limit). CI allows 120 minutes in all, so both cases run outside CI from
  `tests/cases/design_runs.toml`, and signoff/pending says so.

### The crossings of the ranges

Run once outside CI: `signoff sim tests/cases/design_runs.toml gains tapsel_ron gm startup --corner C
--samples 0 -j 1` (2026-12-23, 06:00 to 07:30 UTC, commit a93f146 and later; the extracted amplifier).
No block stopped working at any crossing:

| crossing | step error dB (nominal) | switch Ron kOhm | gm flatness % | start-up us |
|---|---|---|---|---|
| ss devices, -40 C, 1.98 V | 0.0255 | 1.58 | 15.3 | 1.94 |
| ff devices, 85 C, 1.62 V | 0.0256 | 1.64 | 13.5 | 1.67 |
| ss devices with low R and C (1.62 V, -40 C) | 0.0255 | 4.88 | 14.6 | 2.39 |
| ff devices with high R and C (1.98 V, 85 C) | 0.0255 | 1.13 | 13.0 | 1.84 |

The whole macro's wake bench was not run at the crossings in this session.

### papavol_amp: the repair
Each design failure met while repairing papavol_amp (review R13 to R16, R18): what failed, its cause,
its fix, and the run that showed it. "Scratch" runs are plain ngspice on exploration decks with the
kit's corner models and `.spiceinit` (`ngbehavior=hsa`), as the brief allows for device-level work;
every figure of a row comes from `signoff sim` and names its command.

### Kit facts measured first

- **Threshold mismatch of the lvt devices** (scratch, 2026-12-23, tt, 200 seeded pairs each, W/L 4/2,
  1 uA, diode-connected, MC_MM_SWITCH=1): nfet_01v8_lvt sigma(dVgs) 2.73 mV, A(dVt) 7.7 mV um (5.45
  mV um per device; the model's sw_mm_vth0 is 5.456); pfet_01v8_lvt 4.66 mV, A(dVt) 13.2 mV um (9.3
  per device; model 10.89; W/L 20/0.5 gives 13.4). Standard devices: nfet_01v8 A(dVt) 5.3, pfet_01v8
  8.9 mV um. The models carry threshold mismatch only (no tox or mobility term), 1/sqrt(W L).
- **gm/Id of the lvt devices at ss, -40 C** (scratch, diode-connected): pfet_01v8_lvt reaches gm/Id 12
  only at about 1.4 uA per um of W at L 0.35 (W 2.8 at 4 uA, Vsg 0.62 V); at L 0.5 and above its
  threshold is 0.66 to 0.69 V, so the ss stack allows L 0.35 to 0.5 only. nfet_01v8_lvt gives gm/Id
  12.4 at W/L 1 (L 8: Vgs 0.64 V). pfet_01v8_lvt at ff, 85 C has a threshold of 0.12 V at L 0.35 and
  0.21 V at L 0.5: the p pair conducts with its gate above its source there.

### The gm/Id row (R16) against offset and iq

Offset needs an input-referred sigma of about 1.6 mV (10 mV at the output is 5 mV at the input, about
3 sigma over 30 samples). With both pairs on at VDD/2 their thresholds enter weighted by their gm. A p
pair at gm/Id 12 and L 0.35 to 0.5 has W/L of about 0.25 per uA of device current; the area it needs
(25 um2 for 2.1 mV per device) then needs about 100 uA per device. The iq row leaves about 16 uA
for both tails. So the p pair cannot be in strong inversion with the offset and iq rows met; the n
pair can (L 8). The p pair's gm/Id at VDD/2 stays 17.8 to 21.6 /V (design run `amp_op --schematic`,
2026-12-23 06:15 UTC); the attempts that weighed it against offset are the sizings named below (p pair
120/0.5 in the first cut, then 70/0.5 with 2.2 kOhm of degeneration). The row stays on
signoff/pending.

### Failures and fixes

- **Copy starved by a shared limiter; outputs latched at VDD** (scratch op at tt, 2026-12-23, source at
  VDD/2). The first draft took the p-switch copy from the diode's source node over the diode's own
  limiter replica; with both switches conducting (the two-switch loop) the limiter gave its current to
  the diode and none to the copy, the folding node FT fell to 0.12 V and the outputs stayed at VDD.
  Cause: one limiter replica shared by the diode and its copy. Fix: the copy has its own replica
  limiter (MNLIMC, MPLIMC).
- **Operating point with the fixed folding sources too weak; outputs at VDD** (scratch op at tt). The
  CMFB part could add only 2 uA while the top of the folding branch needed 4 uA more than the fixed
  part gave. Cause: the fixed sources sized without the CMFB part's nominal current in the balance
  (top: fixed + CMFB part - n pair / 2 = bottom: sink - p pair / 2). Fix: fixed part 7 uA, CMFB part
  2.5 uA nominal with a range of 0 to 6 uA.
- **Output quiescent current 86 uA per side** (scratch op at tt). Cause: the class-AB replicas were
  scaled for a branch current split that the new summing stage does not have (MPAB 0.65 uA, MNAB
  3.9 uA). Fix: replicas MPD2 and MND2 at the control devices' density at half the branch current,
  MPD1 and MND1 at 1/14.5 and 1/11.5 of the output devices: 27 to 33 uA per side.
- **p cascode in triode at ff** (scratch op at ff: MPK Vds 0.05 V, Vdsat 0.09 V; mute overshoot
  13.6% in the scratch loop run). Cause: the lvt output PMOS has Vsg 0.43 V at ff, so its gate A sits
  1.55 V up while the cascode's source FT sat at 1.60 V. Fix: VCP diode at L 0.8 (FT about 0.25 V under
  VDD) and wider fixed sources (72 then 56/8) for a lower Vdsat: MPK margin 78 mV at ff, 0% mute
  overshoot.
- **n switch on at VDD/2 at ss, and the n tail starved when it switches** (scratch op at ss: MSWN took
  4 to 8 uA of the 12 uA tail at VDD/2; at tt with the source at VSS the op found the outputs latched
  at VSS with the n tail at 8 uA). Cause: a ladder tap (a fixed fraction of VDD) for VRN cannot serve
  ss, where the n pair's Vgs (0.64 V) leaves the tail only 0.16 V at VDD/2, and ff, where the tail
  needs 0.12 V. A starved n tail moves the summing stage's balance by half of the lost current, beyond
  the CMFB's range. Fix: VRN and VRP from replica diodes of the switches at a few times their density
  (about 0.1 V across the tail when switched, at every corner), n pair widened to 16/8 (Vgs 0.61 V at
  ss) and a CMFB range that covers a partly starved tail (2.5 uA nominal, 0 to 6 uA).
- **DC operating point not found (gmin and source stepping fail, transient op used)** in a scratch
  harness with resistive strings and the switch copies (scratch op, every corner). Cause: both copy
  chains and the n switch form a loop that Newton with gmin stepping does not converge through. The
  project's benches converge (offset: true gmin stepping; gm: dynamic gmin stepping at every step);
  each bench's log is checked for "Transient op".
- **gm bench read 66 uS for 95 uS** (signoff sim gm --corner tt, 2026-12-23): the deck's copies of the
  compensation capacitors were still 28 x 28 um while the schematic's are 33 x 33 um. Fix: the copies
  are the schematic's size (a comment says so); the drain currents of the pair devices, read in a
  scratch copy, give 94.7 uS and the bench 92.2 uS.
- **Common-mode margin 59 degrees in mute at tt** (scratch loop run). Measured in the cell alone the
  CM loop has 78 degrees with the inputs held and 59 with the input common mode following the output
  (as in mute), so the input stage's response to its common mode costs 19 degrees. The CMC node (MCD
  and both MPSC at W/L 4/3) cost a further 9 degrees. Fix: CMC on smaller devices (CMC pole above
  5 x the CM crossover), and switches fully off at VDD/2 at tt (they were partly on, feeding CM back).
- **Rail common mode off by 40 to 180 mV** (scratch op with ideal 200 kOhm strings, source at VSS or
  VDD, tt: -44 and +177 mV before the fix). Causes: the copies ran 4% short (their diodes at a higher
  drain voltage than the copies, L 4), and the n tail lost 1.8 uA when switched (its Vds 0.09 V against
  a Vdsat of 0.106 V): each moves the summing stage's balance by part of a microamp, and G_cm is about
  30 uS. Fix: copy diodes cascoded like the folding nodes (MPCDK, MNCDK), the IBN mirrors at half
  density (n tail Vdsat 0.08 V at tt), VRN from a resistor over a replica at the switch's density (the
  resistor's drop tracks the bias current). `signoff sim wake_source_rails --corner tt` (2026-12-23):
  10.3 mV (source at VSS) and 15.8 mV (source at VDD), limit 20.
- **Output common mode at VDD for 1.5 to 3 us after PD's release at ff** (`signoff sim wake --corner
  ff`, cm_exc_mv 991; waveform from a scratch copy of that run's deck). Cause: the fixed folding
  sources' gates (2 x W 48 L 8 plus a 200 kOhm, 0.8 pF filter) slewed from VDD at 2.3 uA and took 3 us,
  while the n tail and the sinks were on in 0.5 us; the folding node FT collapsed, the n pair went into
  triode, TN fell and the n switch turned on with the input at the top rail (mute), so both switches
  conducted until the fixed sources came up. Shorter copies alone (L 1) made it worse. Fix: fixed
  sources 24/4 (a quarter of the gate area; offset allows it: 5.2 mV worst of 30 at tt before), their
  diode at 4.7 uA, filter 50 kOhm and 0.4 pF: the output common mode now settles 1 us after the
  release; a dip to 0.17 V remains in the first 0.3 us (B rises before A falls).
- **Offset of the first sizing** (`signoff sim offset --corner tt --samples 30`, 2026-12-23): worst
  5.18 mV of 30 (limit 10), rms 2.29 mV at the output, no sample fell back to a transient operating
  point.
- **0 dB gain 0.014 dB lower with the source at 0.1 VDD at ff** (`signoff sim gain_source_cm --corner
  ff`, 2026-12-23; limit 0.01 dB; tt 0.0043, ss 0.0047). Cause: the copies kept top and bottom of each
  folding branch equal but not constant: with the n pair switched off, both branch currents rose by
  half the n tail (5 to 10.6 uA at ff), the class-AB control moved A up to 1.555 V and the p cascode
  kept 14 mV of saturation margin, so the loop gain at 1 kHz fell 2.5 times. Fix: each switch current
  is copied into both nodes of each side (p switch 9/2 into FT and 1/2 into FB; n switch 1/2 out of FB
  and 1/2 out of FT), so the summing stage sees no common-mode current change at all (R13's wording):
  0.0011 dB at tt and ff (scratch run of the same deck). That fix is a change of connections (the
  amplifier designer's commit 508463f) that came too late for the layout to follow in this session:
  the committed amplifier and its drawn core are the version before it, and gain_source_cm stays as
  the CI run measures it.

### papavol_bias: supply supervision
Design failures met while reworking papavol_bias for review R17, each with its cause, its fix and the
run that showed it. Runs are `signoff sim signoff/papavol.toml BENCH --corner C --samples 0` unless
named as a scratch run (plain ngspice on the kit's header, device-level exploration).

### The amplifier's least working supply

- **The 0 dB gain at DC says nothing.** A slow VDD ramp with a DC input (first version of
  `bias_headroom.sp`, 2026-12-23) kept the DC output within 0.01 dB down to 1.02 V (tt) and 1.16 V
  (ss): the loop gain at DC is large even with devices in triode. Fix: the bench steps VDD and measures
  the 1 kHz gain (.ac at each step), where the loop gain is about 70 dB and falls as devices leave
  saturation.
- **The amplifier oscillates in common mode after a PD release at 1.98 V with MUTE and SHORT low**
  (tt, scratch run of the first `bias_headroom.sp`, 2026-12-23): the output common mode swings 0.48 to
  1.73 V until VDD falls under about 1.66 V. This is review R13's large-signal common-mode
  oscillation; it is the amplifier's, not the bias's. The bench no longer releases PD at full supply.
- **Operating points at ss fail under about 1.25 V** (scratch, op after alter at each VDD): each
  step fell back to a transient operating point and the sweep took over 10 minutes. The bench now
  runs only the .ac at each step (its own operating point); the steps under 1.25 V still fall back.
- Which devices set the limit in this worktree's amplifier (scratch .dc sweeps, 2026-12-23, 0.5 V
  differential output): the CMFB tail MCMT leaves saturation at 1.61 V (ff), 1.55 V (tt), 1.51 V (ss);
  at ss the loaded output stage's MNAB_P is already in triode at 1.67 V and the class-AB bias sink
  MABS_N leaves at 1.52 V. The input pairs (weak inversion in this worktree) keep saturation down to
  1.2 V. By the 1 kHz gain the amplifier works far lower (under 1.2 V at tt, 1.22 V at ss, 1.32 V at
  ff).

### Headroom detector

- **An input-stage replica alone trips too low at ff.** A replica of Vgs(nfet_01v8_lvt) +
  Vsg(pfet_01v8_lvt) + tail rises at 1.56 V (ss), 1.38 V (tt) and 1.23 V (ff) (scratch `trip` runs,
  2026-12-23), under the amplifier's least working supply at ff (1.32 V by the 1 kHz gain). Cause: the
  lvt devices' thresholds fall by about 0.4 V from ss, -40 C to ff, 85 C. A PTAT resistor term cannot
  make up for it (a PTAT voltage grows only 1.54 times from -40 to 85 C, so 0.24 V more at ff needs
  0.16 V more at ss, over 1.62 V). Fix: a second detector, a floor: a long pfet_01v8 diode (0.42/16) in
  strong inversion on the PTAT reference current, whose Vsg is 1.42, 1.44 and 1.45 V at ss, tt, ff
  (scratch diode characterisation); BOK needs both. H1's replica diodes are long and narrow (0.42/3.5
  and 0.42/4) for the same reason: at the PTAT current their spread over the corners is smaller.
- **The first replica (wide, short diodes) tripped at 1.1 V at ss.** The diodes were in weak
  inversion, far from the 0.12 V overdrive of the amplifier's pairs. Fix: 0.42-wide diodes at L 3.5 to
  4, sized by the ss trip: L 3 gave 1.53 V, L 4 gave 1.56 V (W 0.42; later W 0.84, below).
- **Re-arming.** The old latch re-armed only through PD. Fix: MQR pulls Q low while H (no headroom)
  is high. In a dip the detector says 'no headroom' while the reference still runs, Q goes low and
  stays low (MCQ), and on the return MSU pulls S up if the reference has stopped; a fast return is also
  caught by MCS. Bias-alone dips (1 us edges, 10 ns edges, 1 ms return) restart at tt, ss and ff
  (`bias_trip`, dip_restart_fail = 0).
- The detectors' PD paths: D1 and D2 to VDD, K1 and K2 to VSS; the bias draws 2.9 nA in PD at ff,
  1.98 V, 85 C (scratch, 2026-12-23).

### Cases on the whole macro

- **The macro's output oscillates in common mode at tt in the dip case, before the dip as well**
  (`wake_vdd_dip` at tt, 2026-12-23: over 40 to 60 us, before the dip, the output common mode swings
  0.47 to 1.55 V and the differential output 0.456 to 0.547 V). Cause: review R13's common-mode limit
  cycle of this worktree's papavol_amp, with the 20 pF from each output to VSS and the 100 Ohm sources
  that the cases use (the wake bench has neither). Not the bias's: BOK, the sequence and MUTE behave.
  The figure dip_pre_dev_pct shows the amplifier's state before the dip beside the after-dip figures.
- **A plain ngspice rerun of a sign-off deck settled where sign-off did not.** Rerunning
  `run.sp` in its folder left out the kit's `.spiceinit` (ngbehavior=hsa): without it the tt dip
  case settled at 0.4996 V by 110 us; with it, the common-mode oscillation above. Reruns for
  waveforms are made with the `.spiceinit` of the run beside them.

### Current detectors under mismatch

- **BOK never rose in one of 40 draws at tt** (`bias_trip --corner tt --samples 10`, 2026-12-23, the
  slow-ramp copy of sample 7: C1 at 0.46 V and C2 at 0.91 V with the reference settled). Cause: the
  replica MNR had 4 units, so fr = 0.79 of the settled current: 21% of margin against about 8% of
  current mismatch (sigma) between the 8/2 lvt PMOS mirrors in weak inversion. Fix: 3 units (fr = 0.70,
  30% of margin) and MPA, MPB, MPC at 16/4 (half the mismatch).
- **H1's rise spread 24 mV (sigma) at ss and reached 1.607 V in 10 draws** (`bias_trip --corner ss
  --samples 10`, 2026-12-23, 13 mV under 1.62 V). Cause: 0.42-wide replica diodes (0.42/3.5 and
  0.42/4) and their mirror. Fix: 0.84/7 and 0.84/8 (twice the area each), with L re-set by the ss rise
  (scratch: 0.84/6 gave 1.50 V, 0.84/7.5 gave 1.53 V): 1.506 to 1.558 V over 10 draws, sigma 17 mV.

### Fast supply falls

- **At ss, BOK stayed high through a 1 us fall to 0.6 V, and MUTE stayed low until the supply came
  back** (`wake_vdd_dip --corner ss`, 2026-12-23, commit 46417f7: dip_mute_unsafe = 1; MUTE low while
  VDD rose through 1.0 to 1.1 V on the return, BOK falling only at 81.45 us). Cause: K1 fell in time,
  but the NAND's pfet_01v8 pull-ups (threshold about 0.9 V at -40 C) left H at 0.35 to 0.55 V while
  VDD fell through 1.2 to 1.0 V, too low for the NOR's nfet_01v8, and under 0.9 V nothing of the
  standard-threshold logic (the bias's or the sequencer's) switches at ss. Fix: the NAND's PMOS, the
  NOR's NMOS on H, the re-arm device MQR and MI3's PMOS in lvt (L 1 for the PMOS, L 0.5 for the NMOS;
  each has zero Vds in PD). In a bias-alone 1 us dip BOK now falls at VDD = 1.13 V (ss), 0.98 V (tt),
  1.04 V (ff) (scratch, 2026-12-23).

### papavol_amp: the drawn core
Design failures met while drawing papavol_amp with `layout/papavol_amp.tcl`, each with its cause and fix.

### Magic DRC: mcon spacing in the resistor heads (2026-12-23)
- Run: `make layout`, then Magic `drc check` in drc(full) on build/layout/papavol_amp.gds: 80 of mcon.2.
- Cause: the ladder was given L = 30 with 40 units, so each unit was 0.59 um long and the heads of
  neighbouring units overlapped; their mcon columns overlapped with different phases. (A metal1 bridge painted
  over a contact area also splits it: metals are now painted before the contacts in every procedure.)
- Fix: L in the table is a resistor's whole length (the ladder is 1200 um in 40 units of 30).

### Magic DRC: local interconnect at the tap-ring corners (2026-12-23)
- Run: as above, 240 of li.5 (li overlap of a contact < 0.08 um in one direction), at the ring corners.
- Cause: the ring's li was exactly as wide as its contacts, so the corner contact had no overlap either way.
- Fix: li 0.33 wide over the 0.17 contacts.

### Magic DRC: metal1 notch at a resistor head's via (2026-12-23)
- Run: as above, met1.2 at a 2.85 um head.
- Cause: the via pad above the head's metal1 left a 0.135 um gap beside the 0.23 um strap.
- Fix: the via sits 0.3 um beyond the head.

### Magic DRC: zero-width diffusion in half-micron units (2026-12-23)
- Run: Magic drc(full) on the first build of the topology's table (wt-amp 4b25b84): diff/tap.1, li.1, poly.4
  and li.6 at the CMFB loads MCN1/MCN2 (W 1 in two units).
- Cause: the finger width was computed as W/(units x fingers) in Tcl integer arithmetic: 1/2 = 0.
- Fix: double() in the finger width and in a resistor unit's length.

### Coupling between a net's two halves (2026-12-23)
- Run: `signoff extract signoff/papavol_amp.toml papavol_amp`, wiring capacitors summed by net pair:
  FT_P-FT_N 108 fF, B_P-B_N 109 fF, A_P-A_N 98 fF, VIP-VIN 67 fF.
- Cause: tracks were in name order, so each P net ran beside its N twin over the whole channel.
- Fix: the even places of the name order first, then the odd ones, so twins sit half a channel apart; the
  couplings above fell under the five largest of each net (FT_P's largest is now OUTP, 94 fF, the MIM's own).

### Notes on the extraction
- Magic counts metal4 over metal3 across a MIM capacitor's whole area (84 aF/um2): about 94 fF beside each
  33 x 33 um capacitor and 63 fF beside each Cf, in parallel with the MIM device itself (about 4%).
- A res_high_po cut into units carries a contact head at each end of each unit (about 0.7 kOhm each at
  W 0.35): RCM_P/N, RF and the ladder are about 5% above their schematic values, RRP about 3% (the
  ladder's taps and the CM sense stay symmetric).
- gm against input common mode, extracted against schematic (wt-amp 91fc099, its gm bench, tt,
  2026-12-23): gm(VDD/2) 81-83 uS against 92 uS (the bench reads gm through Cc, and the wiring adds to
  Cc), and the largest deviation 16.0% against 13.9%: the p-pair end rose by about 2 points (1.160
  against 1.139 at 1.40 V) and the n-pair end fell by 1.4 points.
- The same on wt-amp a2ccebb (`signoff run signoff/papavol_amp.toml` and `signoff sim
  signoff/papavol_amp.toml gm --corner C --schematic`, 2026-12-23): gm_dev_pct extracted 14.80 / 18.22 /
  14.69 % at tt / ss / ff against 13.83 / 18.15 / 14.25 % on the schematic; gm_mid_us 85.2 / 105.7 / 77.1
  against 93.1 / 118.4 / 84.7.
- The same on wt-amp 9436d50 (sizes only; same commands, 2026-12-23 05:41 UTC): gm_dev_pct extracted
  15.23 / 15.78 / 14.86 % at tt / ss / ff against 14.15 / 15.00 / 14.26 % on the schematic; gm_mid_us
  85.1 / 102.0 / 77.2 against 92.8 / 113.1 / 84.7.
- Wiring capacitance of that extraction (`signoff run signoff/papavol_amp.toml`, pex): 6184 fF in all, of
  which VSS 2049 and VDD 1479; VIP 233, VIN 207, OUTP 449, OUTN 458, FT_P/N 351/353, FB_P/N 287/268,
  A_P/N 220/193, B_P/N 248/228, CMC 132, TN 289, TP 255 fF (each net's sum over its wiring capacitors).

## Third round (2026-12-23): the model, the routed logic, mute, the datasheet

### Lead's runs

- **Wake-up not finished at ss with slow CLK edges** (`signoff sim signoff/papavol.toml wake --corner ss
  --at rclk=1k --at cclk=1p`, 2026-12-23 10:20 UTC: wake_us 70 (the record's end), CLK edge 15.2 ns at
  the pin; a scratch copy of that run's deck with the logic's nets saved). The reset synchroniser's
  second flip-flop (run) toggled at every CLK edge, the counter lost counts, and at 63 us CODE read 1111
  for 5 us (the output muted again). Cause: a sky130_fd_sc_hd__dfrtp_1 with D tied high, clocked through
  the bench's pin cell and 1 kOhm / 1 pF (15 ns edges) at ss, -40 C, 1.62 V, loses its state at a
  falling CLK edge (scratch deck of two flip-flops: Q fell from 1.62 V to 0 at 3.2 us); the kit's cells
  are characterised for input edges of about 1.5 ns, and the flip-flops and the clock-gate cells took
  CLK straight from the pin. Fix: the pin's clock through a kit clock buffer (clkbuf_2) before any
  flip-flop or gate cell; in the same scratch deck the buffered flip-flops kept their state over every
  edge.
  With the flow's routed netlist (its clock tree puts a root buffer between the pin and every
  flip-flop) the same case at tt gave 15.84 us, as with sharp edges (logic helper's run
  `signoff sim signoff/papavol.toml wake --corner tt`, 2026-12-23 10:08 UTC); before it, with the bare
  synthesis, the slow edges at tt made the counter skip counts (mute released after 9.5 us for 14.5,
  `signoff sim signoff/papavol.toml wake --corner tt`, 2026-12-23 11:40 UTC, CLK edge 9.3 ns).
- **Mute attenuation at DC 86.6 dB where 1 kHz gave 119.5 dB** (`signoff sim signoff/papavol.toml mute
  --corner tt --samples 0`, 2026-12-23 10:05 UTC, main's amplifier of commit 9436d50; the new project
  rows ask 90 dB). The seven mute codes are one circuit (the decoder selects SEL9 for each), yet the DC
  figure took two values, 86.6 and 119.5 dB, according to the route by which ngspice found the operating
  point (transient op or true gmin stepping). A scratch copy printed both operating points: the
  switch-current mirror and copy nodes (NSW 0.335 against 0.175 V, PCP, PCX) differ, the nodes that carry
  only nA at VDD/2 in mute. Cause: those nodes are barely defined when both switches are off. The bleeds
  into the switch mirrors (MNBL, MPBL; helper amp's commit 51a2013) give them a defined current.
- **Wake record shortened from 80 to 50 us** (benches/wake.sp): the limit is 40 us after the release at
  10 us, the settled value is read over the last 2 us; the same figure at tt (15.838 us,
  `signoff sim signoff/papavol.toml wake --corner tt`, 2026-12-23 11:40 UTC, against 15.838 us with 80 us).

- **The routed logic at ss with slow CLK edges: the sequencer never released SHORT** (`signoff sim
  signoff/papavol.toml wake --corner ss`, 2026-12-23 12:20 UTC, routed netlist: wake_slow_clock gave
  no value; the sharp-edge wake 16.18 us). The routed logic alone (papavol_ctrl from build/logic, CLK
  through the pin cell and 1 kOhm, 1 pF, BOK from an ideal step, ss, -40 C, 1.62 V; scratch decks):
  with a 5 ns largest time step the counter stepped at falling CLK edges too (0, 1, 2, 3, 0, 1, ...);
  with 20 ns and .option trtol=1 it lost counts; with 20 ns and gear integration it stopped at 1; with a
  0.5 ns largest step it counted 0 to 9 in order and released SHORT at the count of 8, as it must. Each
  clock pin of the routed netlist sees a clkbuf_4's sharp edge; a lone toggle flip-flop behind two
  clkbuf_4 counted correctly with a 0.2 ns step. Reading: the miscount comes from the simulation's time
  step on the slow RC edge (no breakpoint there), not from the logic. Not fixed: the whole macro with a
  0.5 ns step over 50 us would take far longer than CI allows; wake_slow_clock stays pending at ss.

- **The amplifier's third round is not in this branch.** Helper branch wt-amp2 (at its commit 0a23bf6
  and later, uncommitted at this writing) carries the previous round's schematic commits 508463f,
  e48dbd5, 51a2013 and 8a29b2b and a drawn core that follows them (0c39534). Its loop runs at tt
  (`signoff sim signoff/papavol.toml loop --corner tt`, 2026-12-23 around 12:30 UTC, in that branch):
  on the schematic, stability 3.65% and cm_stability 1.90% with common-mode margins of 75 degrees;
  on its extraction, 23.1% and 15.5% with margins of 60 degrees. The drawn core's parasitics cost the
  common-mode loop about 15 degrees; that branch is working on them. Its circuit was not merged: none
  of the other rows had been run on it at ss, ff or in mismatch. This branch keeps the drawn core of
  commit 9436d50, whose misses stay on signoff/pending.
- **Common-mode overshoot, the three attempts so far** (cm_stability, limit 8.8%): (1) the second cut's
  repair of the first cut's 1 to 4 degrees (switch copies into the folding nodes, split folding source,
  CMFB with headroom): 55 to 61 degrees and 9.3 to 19.7% overshoot over the codes on the extracted core
  (CI run of commit 7d6dead); (2) bleeds into the switch mirrors (51a2013): the ss step in mute from
  11.7 to 7.5% (scratch run, schematic); (3) the third round above: 1.9% on the schematic at tt, 15.5%
  on its extraction. Best figure on the extracted core of this branch: 9.3% at tt, code 0000.
- **The loop bench's mute step was ill-posed** (helper amp, 2026-12-23): in mute each amplifier input
  reaches an output through its SEL9 switch alone (about 1 kOhm), so the differential step current also
  drove the outputs directly, comparable to the loop's own response; the figure in mute (22.4% at tt in
  CI) was partly the bench's. Fix: in mute the bench draws the same current back out of the output each
  input's switch reaches, so the switch carries it as a series voltage step in the unity-gain loop.

### Logic: R19, the benches, the OpenROAD flow, the routed netlist

Papavol's logic (papavol_ctrl, papavol_tapdec): the reset code of review R19, the RTL benches, the
kit's stock OpenROAD flow and the routed netlist that the transistor benches simulate. Each failure
met: what failed, its cause, its fix, and the run that showed it.

#### Failures met

- **CODE unknown after reset** (review R19). `tests/rtl/tb_papavol_reset.sv` on the RTL of commit
  7d6dead (Icarus, 2026-12-23): 24 output bits unknown over 6 resets, CODE = xxxx in each, MUTE, SHORT
  and SEL known. Cause: the CODE register and its two samples had no reset. Fix: CODE, s1 and s2 reset
  to the mute code 1001 with MUTE, asynchronously, on the same arst_n as the counter; 0 unknown bits
  (`bash tests/rtl/run.sh`, same day). The samples reset too, so that the first comparison after a
  wake-up compares known values on the transistors as well.
- **The gated-clock check counted two stray edges at the first CLK edge** (`tests/rtl/run.sh`,
  2026-12-23). Cause: the kit's latch model inside dlclkp starts from x, so GCLK goes 0 to x at the
  first rising CLK edge of the simulation, before the bench drives anything; a bench fault, not the
  design's. Fix: the check counts from the bench's first comparison.
- **The flow stopped in the clock-tree step** (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk ...`,
  2026-12-23): `couldn't read file ".../constraint.sdc   "`. Cause: a comment on the same line as a
  make assignment leaves its spaces in the value. Fix: comments on their own lines in flow/config.mk.
- **logic_spice refused the routed netlist**: `input X of clkload0 is not connected` (`make logic`,
  2026-12-23). Cause: the clock tree's dummy loads (clkbuf cells with their outputs open) and the tie
  cell's unused output; the script also looked up pin directions in the wrong place. Fix: an output
  left open gets a net of its own; directions from the Liberty blackboxes that Yosys reads.
- **A gate-level check of "PD sets the outputs at once" failed** (the logic bench on the routed netlists,
  `tests/rtl/run.sh --gates`, 2026-12-23): the bench looked 1 ns after PD, and the routed path (port
  buffer, NOR, buffer, flip-flop) takes longer in unit-delay models. Cause: the bench, not the design.
  Fix: the bench looks 20 ns after PD, still long before the next clock edge.

#### The flow as set up

- ORFS at `$FLOW_HOME` (sky130hd), one run for each module (`scripts/flow.sh`, two side by side, one
  core each), from emptied work folders under `build/flow/`; figures from the flow's own metrics
  (`6_report.json`, `5_2_route.json`) by `scripts/flow_figures.py`.
- Corners: slow `sky130_fd_sc_hd__ss_100C_1v60` and fast `sky130_fd_sc_hd__ff_n40C_1v95`, the kit's
  bounding pair (the macro's own corners, 1.62 V at -40 C and 1.98 V at 85 C, lie inside them);
  5% derate early and late on cells and nets; HOLD_SLACK_MARGIN 0.2 ns; timing repaired again after
  the clock tree with the constraints re-read against the built tree (POST_CTS_TCL).
- CLK timed at 100 ns (10 MHz), ten times the bench's 1 MHz, as margin; CLK's edge 1 ns (hold) to
  10 ns (setup) at the pin, as the pin table allows. PD, BOK and VOCTL are asynchronous: a 10 ns bound
  on their paths and no hold check. The outputs are budgeted against the clock's mean arrival
  (`/opt/signoff/sdc.tcl`). papavol_tapdec, combinational, is timed against a virtual clock of the same
  period (its inputs come from papavol_ctrl's registers).
- The only electrical violations left are the two cells on the CLK pin's net (the root clock buffer and
  the first of the tree's delay buffers), whose input sees the 10 ns edge against Liberty's 1.5 ns limit.
  The transistor benches simulate that edge (wake_slow_clock).
- The flow's `make lvs` is not run (it fails as installed on sky130hd).

### The Python model

The Python model (`model/papavol_model.py`), its command bench `model` (`model/model_bench.py`, block
decks in `benches/model/`), `make model`, `make longfft` (`model/longfft.py`) and the planted fault
`tests/faults/model_tap_transposed.patch`. Each failure met on the way: what failed, its cause, its fix,
and the run that showed it. "Scratch" runs are plain ngspice on a copy of a block deck with the corner
header and cells of a sign-off run and the kit's `.spiceinit` (ngbehavior=hsa), 2026-12-23.

#### How the model is built

- Feedback network (`model_string.sp`): papavol_string with papavol_tapsel, the selected tap's VX held at
  VDD/2 by an ideal source (the amplifier's virtual ground), 1 V AC at IN in one copy and at OUT in the
  other. The currents into VX are y_in and y_f of each code at 1 Hz (resistances) and 1 kHz (gains),
  the tap switches' off conductance and the string's distributed capacitance included.
- Amplifier (`model_amp.sp`): papavol_amp with papavol_bias, open loop above a 1e-9 Hz DC loop, loaded as
  in the closed loop (the gains bench's load and each string from its output to the source). A0 and two
  poles are fitted to A(f) from 1 Hz to 1 MHz (within 0.011 dB over 100 Hz to 20 kHz at every corner);
  the operating point gives the input-referred offset, `.noise` the input-referred density.
- Gain of code k: G = Zf/Zin * 1/(1 + 1/(A beta)), Zin with the gains bench's 100 Ohm source in series,
  beta = Zin/(Zin + Zf). Offset: Vos_in * (1 + Rf/Rin). Noise: e_n * (1 + Rf/Rin) and each side's string,
  4kT Rf (1 + Rf/Rin), integrated over 20 Hz to 20 kHz.
- Distortion (`model_thd.sp`): papavol_amp closed at 0 dB by its strings (code 0000's taps wired to the
  inputs), the THD bench's source and load, one period after 0.25 ms. Harmonic k of the record times
  |1 + T(k f0)| is harmonic k of an output-referred curvature p(v) = b2 v^2 + ... + b7 v^7, solved
  exactly (triangular in the Chebyshev weights). Other codes and levels: p's harmonics at that level,
  divided by that code's |1 + T(k f0)|.
- Reference (`benches/gains.sp` itself, run by the command on papavol_core): the step errors the gains
  bench measures.

#### Limits of the model

- Mismatch: each deck draws its own mismatch, so in a mismatch sample the model's strings are not the
  core's strings. The row model_agreement runs at nominal (it has no samples) and the bench is built
  for that; under `--samples` the agreement figure compares two different draws.
- Distortion phase: at 1 kHz the record's third harmonic, referred back through 1 + T(3 kHz), is not in
  phase with the fundamental (about -69 degrees at tt), so a memoryless polynomial cannot hold the
  phases. The model keeps the magnitudes (each sign from the in-phase part); THD needs no phase.
- Cf (1.5 pF inside papavol_amp, across each Rf) and the amplifier's input capacitance are not in the
  network's Zf and beta: at 1 kHz they move the gain by under 1e-4 dB.

#### Failures and fixes

- **String deck: `ac lin 2 1 1k` gave a scalar** (scratch, tt: "indexing a scalar (vxa#branch)" for
  every code). Cause: ngspice made one point of a two-point linear sweep. Fix: two one-point `.ac` runs,
  1 Hz and 1 kHz.
- **String deck: the 1 Hz results vanished after the 1 kHz run** (scratch, tt: "&rin: no such
  variable"). Cause: vectors made after an analysis live in its plot, and the next analysis changes
  the current plot. Fix: each result printed before the next analysis.
- **Figures with six digits** (scratch, tt: rin0 = 201343). Cause: `echo "$&x"` ignores `numdgt`. The
  step error needs 1e-4 dB, which six digits barely give. Fix: the model's decks use `print` under
  `set numdgt=10`; the parser reads both forms. The reference (the gains bench) keeps its six digits:
  a resolution of 1e-4 dB on a 0.03 dB limit.
- **Amplifier deck: `.noise` aborted** (scratch, tt: "no data saved for Noise analysis; analysis not
  run"). Cause: a `save` line for four nodes left the noise analysis nothing to save. Fix: no `save` in
  that deck (the amplifier alone is small).
- **The reference failed in the command: "unknown subckt sky130_fd_sc_hd__nand2b_1"** (`signoff sim
  signoff/papavol.toml model --corner tt --samples 0 --out build/sim-model`, 09:50 UTC). Cause: a
  command bench gets only the listed cells in $SIGNOFF_NETLIST; for a deck bench, signoff adds the kit's
  standard cells itself. Fix: the command copies the standard cells that the deck's logic uses (found
  through its includes) from the kit's `sky130_fd_sc_hd.spice` into the run folder.
- **Test inputs not committed** (`git add tests/cases/model_string_missing.log`: ignored). Cause: the
  project ignores `*.log`. Fix: the garbled and incomplete deck outputs are `.txt`.
- **Model THD 0.12 dB under the record at ss** (`signoff sim signoff/papavol.toml model --corner ss,ff
  --samples 0 -j 2 --out build/sim-model-ssff`, 09:52 UTC: model -97.36 dB, record -97.24 dB; the
  record's 7th harmonic -113.8 dB). Cause: a polynomial to v^5 has no 7th harmonic. Fix: to v^7: the
  model's THD lies within 0.03 dB of the record at tt, ss and ff (refit of the same records).
- **Long records at 2 Vpp out at every code were not physical.** At -24 dB that needs a 32 Vpp source,
  far beyond the pins' range (VSS to VDD). Fix: `make longfft` uses the THD bench's source (2 Vpp
  differential) at every code, so the output falls with the gain and the record's THD at low codes
  lies in its noise floor, as a real long FFT shows; the model's closed-form THD stands beside it.
- **Model THD optimistic under the fit's level** (open). Transistors at tt with the THD bench's source:
  code 0001 (1.42 Vpp out) -102.51 dB and code 0010 (1.00 Vpp out) -106.36 dB (`signoff sim
  signoff/papavol.toml thd --corner tt --samples 0 --at c0=1`, and `--at c1=1`, 12:35 UTC); the model
  says -104.00 and -109.40 dB. A scratch run of `model_thd.sp` at code 0000 with 1.42 Vpp out gave
  -101.22 dB against the model's -102.64, while code 0001 at the same level gave -102.51: the loop-gain
  scaling between codes (1.3 dB measured, 1.37 dB in the model) holds, and the level dependence does
  not. Cause: the third harmonic falls by only 1.55 dB for 3 dB less level (a cubic term gives 3 dB),
  a behaviour of the class-AB output stage that a power series fitted at one level cannot follow.
  Tried: a least-squares fit at two levels (orders 5, 7 and 9, relative weights), and an exact fit of
  harmonics 2 to 5 (or 2 to 7) at both levels with orders 9 and 13: each missed the 2 Vpp THD by 0.3 to
  4 dB or raised the unfitted 7th and 9th harmonics; none was taken. The model keeps the one-level fit,
  exact at the specification's level (within 0.03 dB of the record at every corner), and
  doc/longfft.md says that under it the model's THD is optimistic. It does not touch THD+N there: the
  noise is 15 to 25 dB larger.

#### Checks against the transistor benches

Model (the model bench in `make longfft`, `signoff sim signoff/papavol.toml model --corner tt,ss,ff
--samples 0 -j 2 --out build/sim/longfft`, 12:45 UTC) against the benches' own runs:

| corner | model step error / gains bench, dB | model THD / thd bench, dB | model noise / noise bench, uVrms |
|---|---|---|---|
| tt | 0.02552 / 0.0255 | -99.57 / -99.57 (09:41 UTC) | 26.25 / 26.23 |
| ss | 0.02554 / 0.0255 | -97.26 / -97.23 | 24.30 / 24.48 |
| ff | 0.02562 / 0.0255 | -88.78 / -88.80 | 27.64 / 27.61 |

The gains bench's figure is the reference run inside the model bench; thd at ss and ff: `signoff sim
signoff/papavol.toml thd --corner ss,ff --samples 0 -j 2 --out build/sim-thd` (12:27 UTC); noise:
`signoff sim signoff/papavol.toml noise --corner tt,ss,ff --samples 0 -j 1 --out build/sim-noise`
(12:11 UTC). Offset is not compared: at nominal both are zero (model 1e-8 mV, offset bench 8e-8 mV at
tt); the model's offset means something only in a mismatch sample, which the model does not follow.

#### The planted fault

`tests/faults/model_tap_transposed.patch` moves code 0100's tap from node 134 to node 143. On a copy
of the project with the patch and `make netlist`, model.step_err_max_db is 0.69996 dB at tt
(`signoff sim signoff/papavol.toml model --corner tt --samples 0 --out build/sim-fault`, 09:58 UTC) and
0.69995 / 0.69995 / 0.70011 dB at tt / ss / ff in signoff's own fault run of a scratch configuration
holding the proposed row model_step_error and the [[fault]] (`signoff run signoff/papavol.toml --only
faults -j 2`, 10:00 UTC): "fail model_step_error: 0.700105 dB (at most 0.1) at ff; 3 values ... 3
outside". model.step_agree_db stays at 5e-5 to 1.2e-4 dB, since the reference sees the same string.
That run's clean half ran every row of the configuration with its mismatch samples and stopped at
signoff's 60-minute time-out, so the fault check as a whole reported an error there.

## Fourth round (2026-12-23, evening): CI's time-outs, the mirror bleeds, faster benches

- **CI of commit 355b131 failed on time, not on a figure.** A sign-off run on a clean clone (`signoff run
  signoff/papavol.toml`, 16:42 to 18:20 UTC, 5586 s in spec) reproduced it: function (walk at ss),
  stability and cm_stability (loop at tt, ss, ff) and wake_cm_source_vss/vdd (wake_source_rails at ss)
  gave no value, "ngspice had not finished after 30 minutes". Cause: eight runs at once on eight cores,
  and decks whose cost was never measured under that load: the loop bench ran 21 transients of 10 us
  with a 2 ns largest step at each corner, walk 208 us of the whole macro with a 20 ns step,
  wake_source_rails two macros for 80 us. The whole macro holds about 1,900 transistors (1,062 of them
  in the routed logic) and 7,400 R and C; one Newton iteration costs about 11 ms. In that run the gains
  bench (90 mismatch runs, ten operating points each) alone took 37 minutes: at most codes direct
  Newton, gmin stepping and source stepping all failed before ngspice's transient method found the
  point (2,500 iterations and more each).
- **Fixes, each measured** (scratch copies of that run's decks, tt unless named):
  KLU as the linear solver for every simulation (`[spice] options`): walk's first 30 us 136 s against
  203 s with Sparse 1.3, the same 2,615 time points; the gains identical. Tried and not kept: each
  operating point straight by ngspice's transient method (`optran 0 0 0 ...`, skipping direct Newton,
  gmin and source stepping). With 1 us steps for 20 us: 61 s against 141 s at tt, but in the sign-off
  run of 18:34 UTC ss mismatch samples stalled at one code (sample 6 at code 0100, over 6 minutes). With ngspice's own steps (100 ns
  for 10 us): ss sample 6 alone 33 s against 97 s, the gains within 1e-4 dB, yet in the next sign-off
  run (19:00 UTC) seven of the 30 ss samples stalled for over 8 minutes at one code, where ngspice's own
  sequence (gmin stepping first) finds the point. The gains and loop benches keep that sequence. The loop
  bench's largest step from 2 to 5 ns: in mute at tt the differential overshoot reads 5.35% with 2 ns,
  5.64% with 5 ns and 9.12% with 20 ns, so 20 ns was not kept; the common-mode overshoot reads 15.20,
  15.21 and 15.38%. walk and wake_source_rails with a 100 ns largest step (their figures are 2 us
  averages; the clock's edges set the step where the logic moves); wake_source_rails reads its settled
  common mode at 48 to 50 us of a 50 us record (MUTE falls near 26 us). walk, loop and
  wake_source_rails may take 20 minutes a run.
- **Switch-current mirror nodes outside the rails.** In a scratch operating point of the gains deck on
  the schematic (tt, code 0000, transient method) the diode nodes of the p-side switch mirror sat at
  NSW -0.28 V and PCP 2.26 V, outside VSS and VDD, with 0.15 nA in XMSWP; by gmin stepping the same
  circuit found other values, and the n tail XMNT carried 12.6 uA in one point and 11.5 uA in the other.
  On the extraction the transient method left PSW at 2.01 V and NCN at -0.23 V. Cause: when a current
  switch is off (at VDD/2 both are nearly off) its mirror diode carries only junction and subthreshold
  leakage, so its node has no defined voltage. Fix: a bleed of about 50 nA into each diode (MNBL,
  nfet W 0.42 L 6 from IBN into PSW; MPBL, pfet W 0.42 L 16 from IBP into NSW), drawn in the core's
  rows; both search methods then agree within 10 uV and gmin stepping converges in 856 iterations
  (1.1 s) where it failed. The bleeds are copied into the tails and folding nodes as common-mode
  currents: 0.69 uA more in the n tail (through MNM1's 1:9), about 0.4 uA into each top folding node
  (MPCP's 1:5). Off in power-down (IBN to VSS, IBP to VDD). DRC and LVS clean (`make layout`,
  17:31 UTC).
- **Mute at DC with the bleeds** (`signoff sim signoff/papavol.toml mute --corner tt --samples 0`,
  ended 17:58 UTC): 93.8 dB at six mute codes and 90.3 dB at code 1100, where the drawn core without bleeds
  gave 86.5 dB; at 1 kHz 119.4 dB. The figure still depends on how the point is found: with every
  point taken by the transient method (scratch copy) the same codes gave 82.4 to 128.6 dB. The row
  stays pending.
- **KLU for every simulation broke three rows** (`signoff run signoff/papavol.toml` on a clean clone of
  commit 1203e84, 19:24 to 20:31 UTC, 3903 s in spec): ngspice runs no .noise under KLU ("Noise
  simulation is not (yet) supported with 'option KLU'"), so the model bench (its amplifier deck) and
  the noise bench gave no value, and the planted model fault could catch nothing; and ss sample 30 of
  the gains bench lost its operating point at code 0000 ("Transient op failed, timestep too small"),
  which Sparse 1.3 finds (a scratch copy: step error 0.0272 dB). The loop at ss also passed its 20
  minutes. Fix (commit cf47faa): no solver in `[spice]`; `option klu` in the control section of each
  deck that ran with it at every corner and sample in that run (walk, wake, wake_source_rails, loop,
  mute, thd, iq, ipd, offset, gain_source_cm, startup, gm, tapsel_ron); gains, noise and the model on
  Sparse 1.3; loop may take 45 minutes. The model and noise at tt, ss, ff on that commit (`signoff sim
  signoff/papavol.toml model noise --corner tt,ss,ff --samples 0 -j 3`, 20:39 to 20:44 UTC): model
  agreement 5.4e-5 / 8.7e-5 / 2.0e-4 dB, model step error 0.0255 / 0.0255 / 0.0256 dB, noise 26.1 /
  24.4 / 27.5 uVrms. The gains bench at ss in 30 samples and the loop at ss were started on that
  commit at 20:39 UTC (their figures in the closing note where they ended in the session).
- **Run A's figures** (the circuit with the bleeds): step error worst 0.0350 dB at tt, ss (29 samples)
  and ff; offset worst 6.86 mV over 90 samples; stability 6.54 / 5.52 (read before the time-out) /
  7.79%; cm_stability 17.2 / 22.1 / 17.3% (missed, as before the bleeds: 9.3 to 19.7%); wake 15.8 /
  16.2 / 14.5 us; mute at DC 93.7 / 85.3 / 96.1 dB; gain_source_cm 0.0048 / 0.0056 / 0.0164 dB;
  wake_cm_source_vss 28.1 / 37.0 / 16.7 mV and vdd 8.0 / 38.4 / 10.5 mV.

## Fifth round (2026-12-23 and 24, night): the common-mode loop on the drawn core, shorter benches

- **Common-mode overshoot 17 to 25% on the drawn core where the schematic had margin** (cm_stability,
  limit 8.8%). A scratch copy of the loop bench's deck (extracted core of commit ad67a35, codes 0000,
  1000 and mute, its .ac part alone, the bench's L = H/(1 - H)) gave common-mode phase margins in mute
  of 54.7 / 46.5 / 54.8 degrees at tt / ss / ff; with the schematic's netlist in its place 72.6 / 67.5 /
  73.0, and with every extracted coupling capacitor removed 71.2 at tt: the wiring cost 18 degrees.
  Removing the couplings of one net at a time (tt, mute) named the nets: the CMFB's mirror node CMN
  (183 fF of wiring against about 60 fF of devices, its pole near 10 MHz) 6 degrees, the CMC node
  4.5, the fixed folding sources' gate VPF 5.5 (78 fF to OUTP and OUTN: the filter capacitor's top
  plate shared the outputs' channel, and VPF's spine ran between the outputs' spines), at ss in mute
  also the n switch's copy node NCN 3.6 (42 fF to CMN on the next spine and track).
- **Fixes** (each measured in the same scratch deck, then on a new extraction):
  (1) the CMFB at twice the current with the same gain: tail MCST 24/2 (8 uA), load diodes MCN1 and
  MCN2 2/2, MCNF 5.2/2, MCX unchanged; (2) MPSC and MCD 3/2 instead of 6/4 (same W/L, a quarter of
  CMC's gate area): together +10.7 degrees at tt in mute on the old wiring; (3) the drawn core: the
  CMFB's devices, its sense resistors and the filter RF and CFF at the left end of their rows, next to
  the spines, and CFF turned over (top plate to VDD, so VDD's spine lies between the outputs'); CMN
  183 -> 106 fF, CMC 134 -> 82 fF; (4) the nets of the common-mode loop (CMN, CMC, CMD, CMS, TCS, NCN,
  VPF) get a free spine pitch and a free track on each side. The first version of (4) put those nets
  first in each channel; that moved the other nets' tracks together (B_N next to FB_P: 1 -> 20 fF),
  and the differential overshoot in mute at ff rose from 7.79 to 8.70% (scratch transient of the
  bench's mute step); with the nets left in their places and gaps around them it read 7.18%.
  Common-mode margins in mute then 71.4 / 65.4 / 71.9 degrees. The core grew from 250.70 x 268.23 to
  260.50 x 297.62 um; DRC and LVS clean (`signoff run signoff/papavol_amp.toml`: SIGNOFF PASS, gm
  flatness 15.9% worst).
- **The loop bench on that core** (first version, with fix (1); `signoff sim signoff/papavol.toml loop
  --corner tt,ss,ff --samples 0 -j 3`, 2026-12-23 23:51 to 2026-12-24 00:08 UTC): stability 5.88 / 4.91
  / 7.43% and cm_stability 4.12 / 7.28 / 2.66% at tt / ss / ff, both met; common-mode margin at least
  71.4 / 65.4 / 71.9 degrees.
- **What moved with it** (first version; `signoff sim signoff/papavol.toml wake iq wake_source_rails gain_source_cm
  --corner tt,ss,ff --samples 0 -j 5`, 2026-12-23 23:51 UTC to 2026-12-24 00:07 UTC): iq 134.8 uA at
  tt (130.9 before; the CMFB's added 4 uA); wake 15.8 / 16.2 / 8.5 us (ff 14.5 before); wake step 13.6 /
  37.3 / 7.6 mV (61.8 / 59.0 / 29.4 before, stretch limit 5 mV); gain_source_cm 0.0049 / 0.0056 /
  0.0172 dB; wake_cm_source_vss 26.0 / 34.6 / 15.5 mV and vdd 11.7 / 45.5 / 12.3 mV (28.1 / 37.0 / 16.7
  and 8.0 / 38.4 / 10.5 before; still missed). Offset at tt in 30 samples (`signoff sim signoff/papavol.toml
  offset --corner tt -j 3`, 23:30 UTC): worst 9.50 mV (limit 10), rms 3.02 mV against 2.97 mV
  before; which device takes which mismatch draw follows the extraction's device order, so single
  samples move by several mV between layouts while the spread stays.
- **The gains bench took half of CI's simulation time** (90 runs of ten operating points). Each point
  fails ngspice's first Newton iteration (it still fails at 1,000 iterations: scratch `op` of the deck at
  tt), dynamic gmin stepping then stalls near gmin = 7.5e-8 at most codes and true gmin stepping ends
  it. Fix: `option noopiter` (the first iteration skipped; the gains identical to 1e-7 dB in a scratch
  copy) and no mute point in this bench (the mute bench measures mute): 87 to 99 s a run at tt against
  about 150 s (`signoff sim signoff/papavol.toml gains --corner tt --samples 2 -j 2`, 23:30 UTC, step
  error 0.0266 and 0.0299 dB).
- **The loop bench's records from 10 to 6 us** (step at 1 us, settled value at 5.5 to 6 us): a scratch
  copy of its tt run on the final core gave every differential figure within 1e-5 % and every
  common-mode figure within 0.004 % of the 10 us records; 402 s against 729 s.
- **The wake-up sequencer miscounts at ff in mismatch samples** (`signoff sim signoff/papavol.toml wake
  --corner ss,ff --samples 10 -j 8`, 2026-12-24 00:15 to 00:31 UTC; CI runs the wake_mismatch row at tt
  only). At ss the ten samples woke in 16.18 to 16.21 us. At ff samples 2, 6 and 9 never released MUTE
  within the record (no value), sample 3 read 40 us, the others 7.5 to 13.5 us where the nominal ff run
  gives 8.5 us: SHORT's release, which the counter makes at the count of 8, came late or never. A
  scratch copy of ff sample 6 with the counter's nets saved counted 1, 1, 1, 4, 6, 1, ... with the
  bench's 20 ns largest step and 1, 4, 6, 4, 6, 2, 4, 6, ... with 2 ns, so the bench's time step alone
  does not explain it. With 2 ns, cnt[1] (a sky130_fd_sc_hd__dfrtp_1 of the routed logic, its clock from a clkbuf_4
  leaf) rose 0.5 us after the rising clock edge that should have set it, a fraction of a nanosecond
  before the next falling edge of CLK reached the logic, with its clock pin still high. Cause not found:
  a latch left balanced at the rising edge that resolved late, or the cell failing at its mismatch
  draw; the cell's latch nodes were not saved. The ss case with slow CLK edges (third round, "counted at
  falling CLK edges too") may be the same effect rather than the time step alone. Not fixed in this
  round; on signoff/pending.
- **Fix (1) withdrawn: a second operating point with the outputs at VDD.** `.ci/run` on a clean clone
  of commit 89a4f98 (2026-12-24 00:31 to about 01:45 UTC; other simulations ran beside it part of the
  time, and spec took 4037 s): step_error 0.1219 dB at ss sample 30 (limit 0.1), and function gave no
  value at ss (walk passed its 20 minutes). In that sample seven of the nine gains points came from
  ngspice's transient fallback, and at codes 0111 and above that point had both outputs at 1.62 V
  (VDD), the inputs at 1.55 V and CMC at 0.25 V, the CMFB at the end of its range (scratch `op` of
  that run's deck at code 0111). The same deck with the CMFB's currents of before (tail 4 uA, MCN1 and
  MCN2 1/2, MCNF 2.6/2, so MCX at 2:1) found the right point (outputs 0.77 V, -20.95 dB), with MPSC and
  MCD at 3/2 or at 6/4 alike; with the CMFB at 8 uA it latched either way, and a sense pair twice as
  wide did not help. Why the CMFB at twice the current and a 1:1 MCX loses that range was not found.
  Fix: fix (1) undone (commit 82fbbf2); the common-mode margins in mute from the scratch .ac on the
  extraction with fix (1), its CMFB devices set back in the netlist: 65.7 / 64.6 / 68.0 degrees at tt /
  ss / ff (71.4 / 65.4 / 71.9 with fix (1)); the sign-off run of the final commit has the bench's
  figures. walk may take 40 minutes.
- **The sign-off run of the final core** (`.ci/run` on a clean clone of commit 82fbbf2, 2026-12-24
  01:48 to 02:41 UTC, nothing else running; spec 2803 s, the whole CI 52.5 minutes): step error worst
  0.0351 dB over 90 samples; stability 5.79 / 4.81 / 7.41% and cm_stability 4.65 / 7.88 / 3.04% at tt
  / ss / ff (common-mode margin at least 69.9 / 63.9 / 70.7 degrees); wake 15.9 / 16.2 / 14.6 us; iq
  130.9 uA; THD -99.2 / -97.0 / -88.1 dB; noise 27.0 / 25.1 / 28.6 uVrms; wake step 12.1 / 21.2 / 7.3 mV;
  mute at DC 119.1 / 86.7 / 88.2 dB. It ended SIGNOFF FAIL on one item: the offset deck, on KLU, lost
  the operating point of ss sample 6 ("Transient op failed, timestep too small"). The same deck on Sparse
  1.3 found it (4.917 mV; scratch copy of that run's deck); KLU with `noopiter` did not. Fix: the offset
  bench on Sparse 1.3; all 90 samples then (`signoff sim signoff/papavol.toml offset --corner tt,ss,ff
  -j 8`, 02:43 to 02:46 UTC): worst 7.55 mV (ff sample 5).

## Sixth round (2026-12-24, morning): the wake-up sequencer's miscounts, CI's time

- **The wake-up counter's miscount at ff comes from the simulation, not from the logic** (review R13's
  wake_mismatch at ff; fifth round's note). A scratch copy of ff sample 6 of the wake bench (16 us, 2 ns
  largest step) with the nets of cnt[1]'s flip-flop saved (a sky130_fd_sc_hd__dfrtp_1 of the routed
  logic): between two saved time points 0.27 ns apart, during the pad cell's falling CLK edge and before
  the flip-flop's own clock pin had moved, its master node, its slave node and its output jumped to the
  other state, and with them its D input (the half adder's sum of cnt[0] and cnt[1]). The flip-flop's
  clock and D had been steady for 0.5 us. Reading: the step's equations had two solutions for the
  flip-flop's latches and Newton's iteration took the wrong one. Sparse 1.3 in place of KLU gave the
  same miscount; Gear integration miscounted too; a clock source with breakpoints every 50 ps through
  each edge (PWL, repeated) miscounted and ran 3.6 times as long. A tighter time-step control counted
  right: trtol=1, trtol=2, trtol=3 and reltol=1e-4 each gave the counts 1, 2, 3 at the rising edges of
  that sample (default trtol 7: 1, 3, 4, 5, 6 with counts at falling edges).
- **trtol=3 is not enough.** `signoff sim signoff/papavol.toml wake --corner ss,ff --samples 10 -j 8`
  with the bench at `trtol=3` (2026-12-24 05:27 to 05:50 UTC, scratch copy of main): ss nominal and all
  ten samples 16.18 to 16.21 us; ff nominal 15.55 us where run C had read 14.55 us (MUTE at 13.50 us
  there, one count early: the CI figure at ff came from a miscount); at ff samples 1 and 6 the gain code
  register flipped at falling CLK edges every 3 us, so the output never settled, yet the bench read 40.0
  us (met, at the limit); samples 9 and 10 stayed at the mute code; sample 8 released MUTE 1 us early;
  slow clock: ss released MUTE at 10.5 us (early), ff at 29.5 us (late).
- **The bench read an output that never settled as 40 us, which meets the limit.** The last exit from
  the 1% band was the record's last point (50 us), 40 us after the release. Fix: an output still leaving
  the band in the last 2 us of the record (the settled value's own window) gives no figure ("the output
  has not settled by the end of the record").
- **The wake bench at `trtol=1`** (`signoff sim signoff/papavol.toml wake --corner ff --samples 10 -j 6`
  and `--corner ss --samples 0 -j 2`, 2026-12-24 06:02 to 06:18 UTC, scratch copy of main): ff nominal
  15.548 us; ff samples 1 to 10 15.54 to 15.56 us except sample 8, 14.56 us with MUTE released at 13.5
  us, a count early; ss nominal 16.199 us; ss with the slow CLK edge (14 ns at the pin): SHORT and MUTE
  never released, no figure. Each run took 380 to 530 s under eight parallel runs, 2.2 times the
  default's. Kept: trtol=1 in the wake bench; the other benches of the whole macro (walk,
  wake_source_rails) keep the default, their figures do not rest on the count (walk checks that MUTE
  falls before 39 us and reads settled gains; its code register's samples were not saved). Open: ff
  sample 8's early count and the ss slow-clock case (wake_slow_clock, pending); the logic is
  transistor-level in these benches, and a run of the whole macro with a step small enough for the logic
  everywhere is far longer than CI allows.
- **CI took 68 minutes on the project's runner** (stop 9: `.ci/run` of commit 23cd45b, 4064 s; run C of
  the same circuit took 52.5 minutes here). The spec check's runs of run C, summed: gains 9774 s of CPU
  (90 runs of nine operating points), wake 3203, walk 2036, loop 1759, wake_source_rails 994, offset
  832, mute 692, thd 451, the rest under 300 each: 20,700 s in 2803 s of wall time. signoff starts the
  runs in the order of the rows, so the gains bench's 90 runs come first whatever the configuration
  says.
- **The gains bench's operating points.** Every point fails ngspice's first Newton iteration even from a
  .nodeset of 77 nodes of the amplifier and bias at their solution, and with rshunt = 1e12 (scratch
  copies of tt sample 1 of run C); an ideal bias in place of papavol_bias did not help either, so the
  closed loop of amplifier, strings and tap switches is what Newton cannot take from a cold start. KLU
  in place of Sparse 1.3: tt sample 1 in 94 s against 150 s (both under the same load), no transient
  fallback in that sample (other samples still use it); all 90 samples (`signoff sim
  signoff/papavol.toml gains --corner tt,ss,ff -j 8`, 2026-12-24 06:18 to 06:36 UTC, scratch copy of
  main with the bench on KLU) within 7e-7 dB of run C's, worst 0.0350474 dB. Kept: the gains bench on
  KLU. Not kept: straight to the transient operating point (gminsteps=0, srcsteps=0): 20% faster on
  gains, but in the loop bench at ss it moved the common-mode overshoot at code 1000 from 7.36 to 8.08%
  (scratch copy of run C's ss deck): the transient operating point is not settled to the loop bench's
  resolution.
- **The same flip at tt without mismatch, on the slow CLK edge.** The wake bench at trtol=1 with the
  slow edge (1 kOhm, 1 pF) at tt gave no value (`signoff sim signoff/papavol.toml wake --corner tt
  --samples 0 -j 2`, 06:37 to 06:45 UTC; with the default trtol the same case read 15.8 us in run C). A
  scratch copy with the logic's nets saved: the synchroniser and the clock gate worked, but cnt[0] fell
  from 1.80 to 0.21 V within one 0.33 ns step on each rising CLK edge, about 0.5 ns before the clock
  buffers switched, while the pin's slow edge was at 0.74 to 0.81 V, the clock buffers' outputs still
  low, and the flip-flop's clock, reset and D pins unchanged; the counter went 0, 1, 0, 1 and SHORT was
  never released. The same mechanism as at ff: within a step, the transistor-level flip-flop lands on
  its other state.
- **The wake record from 50 to 30 us.** A scratch copy of the tt run at trtol=1: 407 s with the 45 us
  record, 285 s with 30 us; the run's time grows with the record (the clock keeps running after the
  wake-up). Now 5 us of power-down before the release (the power-down output is a steady state by then)
  and 25 us after it, the settled value read over the last 2 us: a wake-up later than 23 us gives no
  figure, which is stricter than the 40 us limit; the figures met so far are 14.5 to 16.3 us.
- **The click at ss reads 80 mV at the tighter time step** (stretch row wake_step, limit 5 mV): 21.2 mV
  in run C at the default trtol, 80.1 mV at trtol=3 and 83.5 mV at trtol=1 with 10 us of power-down
  (design runs above), 83.4 mV at trtol=1 with 5 us (the datasheet's curve run, `signoff sim
  tests/cases/design_runs.toml bode gm wake --corner tt,ss,ff --samples 0 -j 2 --out build/datasheet`,
  2026-12-24 07:04 to 07:37 UTC). tt 12.1 -> 12.8 mV, ff 7.3 -> 8.9 mV. The default step had under-read
  the click at ss; the row stays a missed stretch row. The same curve run read the slow-CLK case at ss
  as 16.21 us (counted right) where the 50 us record at trtol=1 had miscounted, at tt no value, at ff
  9.55 us (MUTE released at 8.5 us where the count gives 14.5 us): which case miscounts moves with the
  record, as a numerical effect would.
- **Run F** (`.ci/run` on a clean clone of commit 9dff842, 2026-12-24 07:02 to 08:02 UTC; the
  datasheet's curve run and `make longfft` ran beside it for its first 35 minutes, so its 59 minutes are
  not CI's own time): SIGNOFF OPEN, "4 passed, 0 failed". Spec 3294 s; CPU summed over the runs: gains
  11,504 s (KLU, under ten runs on eight cores), wake 4998 (16 runs of 283 to 346 s at trtol=1 on the 30
  us record), walk 2105, loop 1998, offset 1477, wake_source_rails 1031. Figures as the README's table;
  wake 15.85 / 16.20 / 15.55 us with MUTE at 14.50 us at every corner; wake_mismatch at tt 15.83 to
  15.85 us; the failures are the pending rows only (gain_source_cm at ff, wake_cm_source_vss and _vdd,
  wake_slow_clock, mute_atten_dc). The gains bench on KLU did not shorten CI by itself: the wake bench
  at trtol=1 took back what KLU saved.
- **Run G** (`.ci/run` on a clean clone of commit 4d6af9c, 2026-12-24 08:15 to 09:00 UTC, nothing else
  running): "4 passed, 0 failed", SIGNOFF OPEN, 2680 s in all (run C: 3150 s), spec 2380 s (run C: 2803
  s); every row's per-corner figure the same as run F's. The gains bench's 90 runs ended about 13
  minutes after they began (run C: 21).
