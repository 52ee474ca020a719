# Papavol

Papavol is a fully differential analog volume-control amplifier for the speaker path of a mobile audio
chip: a SKY130 hard macro ahead of a class-D modulator. It gives nine gains from 0 dB to -24 dB in
3 dB steps and mute (VOCTL 1001 and every unused code), runs from 1.62 to 1.98 V over -40 to 85 C, and
has a power-down pin with a sequenced, click-free wake-up. It is an inverting resistor-ladder
programmable-gain amplifier: each side is one 400 kOhm string of 668 unit res_high_po resistors from
the source to the opposite output, and tap switches that carry no signal current connect the selected
tap to the amplifier input.

This is the third cut. Its views: xschem schematics of the leaf cells with SPICE above them, the
amplifier drawn by a short Magic Tcl script (every sign-off row runs on its extraction), the logic
through the kit's stock OpenROAD flow (the transistor benches simulate its routed netlist), a Python
model fitted from the block benches, long records through that model, and a datasheet:
[doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 INP ──[papavol_string P: 400k, taps T0..T8]──────────────────────────┐ OUTN
               │ taps                                                  │
        [papavol_tapsel P] ── VIP ─────┐                               │
                 ▲ SEL[9:0]            │ [papavol_amp]                 │
 CODE ──[papavol_tapdec]◄─ MUTE        │  constant-gm input (4x)       ├── OUTP, OUTN
                 ▼ SEL[9:0]            │  folded-cascode summing       │
        [papavol_tapsel N] ── VIN ─────┘  class-AB out, FCS bias       │
               │ taps                     CT CMFB, Cf, SHORT switch    │
 INN ──[papavol_string N]──────────────────────────────────────────────┘ OUTP
 PD ──┬─►[papavol_bias: self-biased, start-up, PD] ── IBN, IBP ─► amp
      │              └── BOK (bias ok) ──┐
      └─►[papavol_ctrl (CLK)] ◄──────────┘   ── MUTE, SHORT, CODE[3:0] (registered VOCTL)
```

| cell | what | source |
|---|---|---|
| papavol_string | 668 units of res_high_po W 2.85 L 4 (about 599 Ohm at tt), taps at 334, 277, 223, 175, 134, 101, 75, 55, 40 units from OUT | `xschem/papavol_string.sch` |
| papavol_tapsel | ten lvt transmission gates onto the amplifier input, local inverters | `xschem/papavol_tapsel.sch` |
| papavol_amp | complementary constant-gm input (4x current switches whose currents are copied into the folding nodes), folded cascode with a split folding source, class-AB output with floating current sources, CMFB with its VDD/2 reference, Cf, SHORT switch, PD. Drawn: 250.7 x 266.1 um | `xschem/papavol_amp.sch`, `layout/papavol_amp.tcl` |
| papavol_bias | beta multiplier on res_high_po, start-up latch re-armed by a supply dip, headroom supervision (a replica of the input stack and a floor), BOK, power-down | `xschem/papavol_bias.sch` |
| papavol_tapdec | one-hot tap decoder, combinational | `rtl/papavol_tapdec.sv` |
| papavol_ctrl | wake-up sequencer (reset while PD or not BOK; SHORT, then MUTE released) and two-sample VOCTL register (reset to the mute code), on clocks gated by the kit's clock-gate cell | `rtl/papavol_ctrl.sv`, routed by `make flow` |
| papavol_core, papavol | the levels above, hand-written SPICE | `spice/` |

The logic runs through the kit's stock OpenROAD flow (`make flow`: sky130hd, slow and fast corners,
5% derate, routed) and its routed netlist, clock tree and hold repair included, is written as SPICE of
the kit's cells (`scripts/logic_spice.py`), so every bench that holds logic simulates the logic as it
would be built. The Python model (`model/papavol_model.py`) gives each code's gain from the string's
tap impedances and the amplifier's fitted loop gain, the offset, the noise from `.noise` densities and
a distortion polynomial fitted to the transistors' record; its command bench `model` fits it at each
corner and compares it with the transistors. Ports and
bias currents between the blocks: `doc/interfaces.md`. The drawn amplifier:

![papavol_amp layout](doc/papavol_amp_layout.png)

## Results

Figures of the runs named here, all on 2026-12-23, the amplifier extracted from its layout (the drawn
core with the switch-mirror bleeds), the other cells from their schematics. "Run A" is `signoff run
signoff/papavol.toml` on a clean clone of commit 1203e84, 19:24 to 20:31 UTC (same circuit as this
commit; KLU was then set for every simulation, which runs no .noise, so the model and noise rows gave no
value in it, loop at ss timed out at 20 minutes, and one ss gains sample's operating point failed);
"run B" is `signoff sim signoff/papavol.toml model noise --corner tt,ss,ff --samples 0 -j 3` on commit
cf47faa, 20:39 to 20:44 UTC. The datasheet, [doc/datasheet.md](doc/datasheet.md), holds min/typ/max of
every row of run A. Nothing here is signed off.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| step error (binding) | at most 0.1 dB | 0.0350 worst of 30 samples | 0.0350 worst of 30 samples (`signoff sim signoff/papavol.toml gains --corner ss --samples 30` on commit cf47faa, 20:39 to 21:04 UTC; in run A one sample gave no value under KLU) | 0.0350 worst of 30 samples | met where measured (run A) |
| offset at 0 dB (binding) | at most 10 mV | 6.86 worst over 90 samples at tt, ss and ff | | | met (run A) |
| gm flatness, extracted core (binding) | at most 20% | 14.4 | 15.8 | 14.1 | met (run A; `signoff run signoff/papavol_amp.toml` of 19:24 UTC: SIGNOFF PASS) |
| THD, 1 kHz, 0 dB, 2 Vpp (binding) | at most -80 dB | -99.5 | -97.2 | -88.6 | met (run A) |
| wake time (binding) | at most 40 us | 15.8 | 16.2 | 14.5 | met (run A) |
| quiescent current (binding, tt) | at most 160 uA | 130.9 | | | met (run A) |
| power-down current (binding, ff) | at most 1 uA | | | 0.545 | met (run A) |
| function, walk through the codes (binding) | at most 0.1 dB | 0.0255 | 0.0255 | 0.0255 | met (run A) |
| stability, differential (binding) | at most 8.8% | 6.54 | 5.52 | 7.79 | met (run A; ss from `signoff sim signoff/papavol.toml loop --corner ss` on commit cf47faa, 20:39 to 20:51 UTC) |
| common-mode stability (binding) | at most 8.8% | 17.2 | 24.5 | 17.3 | **missed**, pending (run A; ss as the row above) |
| start-up of the bias (binding) | at most 40 us | 1.77 | 2.32 | 1.53 | met (run A) |
| model agreement (binding) | at most 0.03 dB | 0.000054 | 0.000087 | 0.000199 | met (run B) |
| model's own step error (project) | at most 0.1 dB | 0.0255 | 0.0255 | 0.0256 | met (run B) |
| logic bench, reset test (binding) | 0 failures, 0 unknown | 0, 0 | | | met (run A) |
| setup / hold slack, route violations (binding) | at least 0 / at least 0 / 0 | 9.20 ns / 0.191 ns / 0 | | | met (run A: the flow's slow and fast corners) |
| mute attenuation at 1 kHz / DC, every mute code (project) | at least 90 / 90 dB | 119.4 / 93.7 | 118.9 / 85.3 | 109.3 / 96.1 | **missed at DC at ss**, pending (run A) |
| noise (stretch) | at most 25 uVrms | 26.1 | 24.4 | 27.5 | missed at tt and ff, pending (run B) |
| wake step (stretch) | at most 5 mV | 61.8 | 59.0 | 29.4 | missed, pending (run A) |
| R4 switch on-resistance (project) | at most 10 kOhm | 1.58 | 4.88 | 1.13 | met (run A) |
| R7 0 dB gain change at 0.1/0.9 VDD source CM (project) | at most 0.01 dB | 0.0048 | 0.0056 | 0.0164 | missed at ff, pending (run A) |
| R14 output CM after wake-up, source at VSS / VDD (project) | at most 20 mV | 28.1 / 8.0 | 37.0 / 38.4 | 16.7 / 10.5 | **missed**, pending (run A) |
| R8 output in power-down (project) | at most 5 mV | 0.137 | 0.517 | 0.101 | met (run A) |
| R20 wake time with slow CLK edges, 1 kOhm and 1 pF (project) | at most 40 us | 14.8 | no value: SHORT never released (a time-step artifact, see the design notes) | 15.5 | **open at ss**, pending (run A) |
| R13 wake time in 10 mismatch samples (project) | at most 40 us | 15.8 worst | | | met (run A) |
| R16 pair gm/Id at VDD/2, n / p (review) | at most 12 /V | 11.6 / 20.1 | 14.2 / 21.6 | 10.3 / 17.8 | missed, pending (`amp_op --schematic`, 06:15 UTC, before the bleeds) |

The drawn amplifier with the bleeds (`make layout`, 2026-12-23 17:31 UTC, and run A's `signoff run
signoff/papavol_amp.toml`, SIGNOFF PASS): 250.70 x 268.23 um, DRC clean, LVS matched, capacitance
extracted; the planted layout fault is caught by LVS.
The supply cases of R9 and R17 (1 ms ramp, dip) run outside CI; their figures are in
`doc/design-notes.md`. `signoff/pending` lists every row not met or not built.

## Use

Tools: `signoff` (the project's sign-off command), ngspice, xschem, Yosys with `read_slang`, Icarus
Verilog, OpenROAD with the kit's stock flow (ORFS at `$FLOW_HOME`), Magic, Netgen, KLayout, Python 3
with numpy (matplotlib for the datasheet's plots) and the SKY130 kit under `$PDK_ROOT` (sky130A). Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means that everything that
fails is on `signoff/pending`.

On a fresh machine:

    make gains            # the main job at tt: the gain and step-error table of every code
    make test             # the test command (CI runs it): RTL bench, the model's tests, signoff run of both configurations

Other targets: `make gains CORNER=ss TEMP=-40`, `make wake CORNER=ff`, `make thd CODE=0000 CORNER=tt`,
`make offset|gm|iq|ipd|noise|loop|walk|startup|mute [CORNER=..] [SAMPLES=30] [SEED=n]`, `make cases`
(the review's cases), `make layout` (Magic draws papavol_amp, then DRC, LVS and extraction through
signoff), `make flow` (the logic through OpenROAD), `make model CORNER=ss` (fits the model from the
block benches of one corner and prints its table), `make longfft` (long records through the model at
tt, ss and ff: doc/longfft.md), `make datasheet` (doc/datasheet.md and its plots, from the last
`make signoff` run and the long records), `make signoff`. Each runs its benches through `signoff sim`
with the corner given. Benches are plain ngspice decks in `benches/` and `tests/cases/`;
`tests/cases/design_runs.toml` holds the runs kept out of CI (the crossings of the ranges, the supply
cases, the block benches, the datasheet's curves).

## Records

- `signoff/pending`: every row not met, with its best figure and run, and what is not built yet.
- `doc/design-notes.md`: each design failure, its cause and its fix.
- `doc/design_review.rst`: the review table, R1 to R20 and the second reading's case 1.
