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
| papavol_amp | complementary constant-gm input (4x current switches whose currents are copied into the folding nodes), folded cascode with a split folding source, class-AB output with floating current sources, CMFB with its VDD/2 reference, Cf, SHORT switch, PD. Drawn: 260.50 x 297.62 um | `xschem/papavol_amp.sch`, `layout/papavol_amp.tcl` |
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

Figures of the runs named here, the amplifier extracted from its layout (the drawn core of the fifth
round in `doc/design-notes.md`), the other cells from their schematics. "Run F" is `.ci/run` on a clean
clone of commit 9dff842, 2026-12-24 07:02 to 08:02 UTC (the circuit of this commit; its `signoff run
signoff/papavol.toml` ended SIGNOFF OPEN, spec 3294 s with the datasheet's curve run beside it for the
first 35 minutes). The datasheet, [doc/datasheet.md](doc/datasheet.md), is made from run F, the curve
run and `make longfft` of the same morning. "Run G", `.ci/run` on a clean clone of commit 4d6af9c
(08:15 to 09:00 UTC, 44.7 minutes, nothing else running), gave the same figures. Nothing here is
signed off.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| step error (binding) | at most 0.1 dB | 0.0350 worst of 30 samples | 0.0351 worst of 30 | 0.0350 worst of 30 | met (run F) |
| offset at 0 dB (binding) | at most 10 mV | 7.37 worst of 30 | 7.18 worst of 30 | 7.55 worst of 30 | met (run F) |
| gm flatness, extracted core (binding) | at most 20% | 14.4 | 15.8 | 14.0 | met (run F; `signoff run signoff/papavol_amp.toml`: SIGNOFF PASS) |
| THD, 1 kHz, 0 dB, 2 Vpp (binding) | at most -80 dB | -99.2 | -97.0 | -88.1 | met (run F) |
| wake time (binding) | at most 40 us | 15.85 | 16.20 | 15.55 | met (run F) |
| quiescent current (binding, tt) | at most 160 uA | 130.9 | | | met (run F) |
| power-down current (binding, ff) | at most 1 uA | | | 0.546 | met (run F) |
| function, walk through the codes (binding) | at most 0.1 dB | 0.0255 | 0.0255 | 0.0255 | met (run F) |
| stability, differential (binding) | at most 8.8% | 5.79 | 4.81 | 7.41 | met (run F) |
| common-mode stability (binding) | at most 8.8% | 4.65 | 7.88 | 3.04 | met (run F; common-mode margin at least 69.9 / 63.9 / 70.7 degrees) |
| start-up of the bias (binding) | at most 40 us | 1.76 | 2.28 | 1.43 | met (run F) |
| model agreement (binding) | at most 0.03 dB | 0.00013 | 0.00015 | 0.00020 | met (run F) |
| model's own step error (project) | at most 0.1 dB | 0.0255 | 0.0255 | 0.0256 | met (run F) |
| logic bench, reset test (binding) | 0 failures, 0 unknown | 0, 0 | | | met (run F) |
| setup / hold slack, route violations (binding) | at least 0 / at least 0 / 0 | 9.20 ns / 0.191 ns / 0 | | | met (run F: the flow's slow and fast corners) |
| mute attenuation at 1 kHz / DC, every mute code (project) | at least 90 / 90 dB | 119.1 / 119.1 | 118.7 / 86.7 | 108.7 / 88.2 | **missed at DC at ss and ff**, pending (run F) |
| noise (stretch) | at most 25 uVrms | 27.0 | 25.1 | 28.6 | missed, pending (run F) |
| wake step (stretch) | at most 5 mV | 12.8 | 83.4 | 8.9 | missed, pending (run F; the wake bench's time step is finer than in earlier runs, design notes, sixth round) |
| R4 switch on-resistance (project) | at most 10 kOhm | 1.58 | 4.88 | 1.13 | met (run F) |
| R7 0 dB gain change at 0.1/0.9 VDD source CM (project) | at most 0.01 dB | 0.0049 | 0.0056 | 0.0172 | missed at ff, pending (run F) |
| R14 output CM after wake-up, source at VSS / VDD (project) | at most 20 mV | 27.8 / 8.7 | 36.8 / 39.3 | 16.1 / 11.2 | **missed**, pending (run F) |
| R8 output in power-down (project) | at most 5 mV | 0.137 | 0.517 | 0.101 | met (run F) |
| R20 wake time with slow CLK edges, 1 kOhm and 1 pF (project) | at most 40 us | no value: the counter miscounts in simulation | 16.21 | 9.55, read on a miscount | **open**, pending (run F; design notes, sixth round) |
| R13 wake time in 10 mismatch samples (project) | at most 40 us | 15.85 worst | 16.21 worst (design run, trtol=3) | 15.56 worst; sample 8 14.56 on a miscount (design run) | tt met (run F); ss and ff outside CI, pending (design runs of 2026-12-24 05:27 and 06:02 UTC, design notes, sixth round) |
| R16 pair gm/Id at VDD/2, n / p (review) | at most 12 /V | 11.6 / 20.1 | 14.2 / 21.6 | 10.3 / 17.8 | missed, pending (`amp_op --schematic`, 2026-12-23 06:15 UTC) |

The drawn amplifier (`make layout`, 2026-12-24 03:29 UTC, and run F's `signoff run
signoff/papavol_amp.toml`, SIGNOFF PASS): 260.50 x 297.62 um, DRC clean, LVS matched, capacitance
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
