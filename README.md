# Papavol

Papavol is a fully differential analog volume-control amplifier for the speaker path of a mobile audio
chip, placed as a SKY130 hard macro ahead of a class-D modulator. You get nine gains from 0 dB to
-24 dB in 3 dB steps and mute (VOCTL 1001 and every unused code), from one 1.62 to 1.98 V supply over
-40 to 85 C, and a power-down pin with a sequenced, click-free wake-up.

The amplifier is an inverting resistor-ladder programmable-gain amplifier. Each side is one 400 kOhm
string of 668 unit res_high_po resistors from the source to the opposite output, and tap switches that
carry no signal current connect the selected tap to the amplifier input. The amplifier has a
complementary constant-gm input stage (a current switch gives the remaining pair four times its
current when the other pair cuts off), a folded-cascode summing stage, a class-AB output stage and
continuous-time common-mode feedback. A small sequencer holds the outputs shorted and muted until the
bias and the common mode have settled.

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

| cell | contents | source |
|---|---|---|
| papavol_string | 668 units of res_high_po W 2.85 L 4 (about 599 Ohm at tt), taps at 334, 277, 223, 175, 134, 101, 75, 55, 40 units from OUT | `xschem/papavol_string.sch` |
| papavol_tapsel | ten lvt transmission gates onto the amplifier input, local inverters | `xschem/papavol_tapsel.sch` |
| papavol_amp | input stage with its 4x current switch, folded cascode, class-AB output with floating current sources, CMFB with its VDD/2 reference, Cf, SHORT switch, power-down. Drawn, 260.50 x 297.62 um | `xschem/papavol_amp.sch`, `layout/papavol_amp.tcl` |
| papavol_bias | beta multiplier on res_high_po, start-up latch re-armed by a supply dip, headroom supervision, BOK, power-down | `xschem/papavol_bias.sch` |
| papavol_tapdec | one-hot tap decoder, combinational | `rtl/papavol_tapdec.sv` |
| papavol_ctrl | wake-up sequencer and two-sample VOCTL register, on clocks gated by the kit's clock-gate cell | `rtl/papavol_ctrl.sv` |
| papavol_core, papavol | the levels above, hand-written SPICE | `spice/` |

The pins and the bias currents between the blocks are listed in [doc/interfaces.md](doc/interfaces.md).
The drawn amplifier:

![papavol_amp layout](doc/papavol_amp_layout.png)

## Getting started

You need the SKY130 kit (sky130A) under `$PDK_ROOT` (default `/opt/pdk`), OpenROAD-flow-scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`), ngspice, xschem, Yosys with `read_slang`, Icarus Verilog,
OpenROAD, Magic, Netgen, KLayout, Python 3 with NumPy (matplotlib for the datasheet's plots) and
`signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is
signed off. `SIGNOFF OPEN` means that everything that fails is listed on `signoff/pending`.

Run these two commands from a fresh clone:

    make gains      # builds what it needs, then prints the gain and step-error table of every code at tt
    make test       # the test command that CI runs

`make gains` netlists the schematics, takes the logic through the OpenROAD flow, draws the amplifier,
and runs the gains bench through `signoff sim` (about three minutes on a fresh clone). It prints a
table of the nine codes with each gain, the step to the next code and its error, and says where the
figures and the run's deck and log are written (`build/sim/gains/spec`). `make test` runs the logic's
RTL bench, the model's own tests and `signoff run` of both configurations, and ends with a line
`N passed, N failed`.

Every bench target takes `CORNER=tt|ss|ff`, and `TEMP=`, `VDD=`, `SAMPLES=` and `SEED=` where you need
them:

| target | what it runs |
|---|---|
| `make gains CORNER=ss TEMP=-40` | the gain and step-error table of every code |
| `make wake CORNER=ff` | power-down release to settled output: wake time and output step |
| `make thd CODE=0000 CORNER=tt` | a 1 kHz transient, harmonics 2 to 9 |
| `make offset`, `gm`, `iq`, `ipd`, `noise`, `loop`, `walk`, `startup`, `mute` | the other row benches |
| `make cases` | the source-rail, supply and slow-clock cases |
| `make layout` | Magic draws papavol_amp, then DRC, LVS and extraction through signoff |
| `make flow` | the logic through the kit's OpenROAD flow: slack and route violations |
| `make model CORNER=ss` | fits the Python model from the block benches of one corner and prints its table |
| `make longfft` | long records through the model at tt, ss and ff ([doc/longfft.md](doc/longfft.md)) |
| `make signoff`, then `make datasheet` | the sign-off run, then [doc/datasheet.md](doc/datasheet.md) from it |

The benches are plain ngspice decks in `benches/`. In the transient benches of the whole macro (wake,
walk and their cases) the sequencer runs as the flow's routed gate-level netlist in Icarus inside
ngspice, with the kit's transistor cells at its pins; the iq and ipd benches keep the whole logic as
transistors, because their figures count its current. `tests/cases/design_runs.toml` holds the runs
kept out of CI: the crossings of the specification's ranges, the block benches and the datasheet's
curves.

## Results

The full table of figures is the datasheet, [doc/datasheet.md](doc/datasheet.md), made from a sign-off
run. Rows that are not met are listed with their best figures on `signoff/pending`.

## Records

| file | contents |
|---|---|
| [doc/datasheet.md](doc/datasheet.md) | every row with min, typ and max over corners and samples, from the sign-off run |
| `signoff/pending` | every row not met, with its best figure and the run that gave it |
| [doc/design_review.rst](doc/design_review.rst) | the design review's findings, their fixes, guards and status |
| [doc/design-notes.md](doc/design-notes.md) | each design failure, its cause and its fix, by block |
