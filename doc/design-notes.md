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
