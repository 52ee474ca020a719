# Papavol design notes

Each design failure met on the way: what failed, its cause, its fix. Figures name the run that made
them: `bench.py DECK --corner C` is `python3 scripts/bench.py DECK --corner C` on the first-cut
netlists of 2026-12-22.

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
