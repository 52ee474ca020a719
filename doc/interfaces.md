# Papavol block interfaces

The ports and bias currents that the blocks agree on. Ports are listed in .subckt order.

| cell | kind | ports (in order) |
|---|---|---|
| papavol_string | xschem | IN OUT T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS |
| papavol_tapsel | xschem | T0 T1 T2 T3 T4 T5 T6 T7 T8 OUT SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 VX VDD VSS |
| papavol_amp | xschem | VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS |
| papavol_bias | xschem | PD IBN IBP BOK VDD VSS |
| papavol_tapdec | SystemVerilog, synthesised | CODE[3:0] MUTE SEL[9:0] |
| papavol_ctrl | SystemVerilog, synthesised | CLK PD BOK VOCTL[3:0] CODE[3:0] MUTE SHORT |
| papavol_core | SPICE | INP INN OUTP OUTN VDD VSS PD CODE3 CODE2 CODE1 CODE0 MUTE SHORT BOK |
| papavol | SPICE | INP INN OUTP OUTN VDD VSS PD CLK VOCTL3 VOCTL2 VOCTL1 VOCTL0 |

- Logic levels: VSS and VDD. PD = 1 powers down (asynchronous). SHORT = 1 closes the switch across
  OUTP-OUTN. SELk = 1 connects tap Tk (SEL9: OUT, the string's output end) to VX; exactly one SEL is
  high (papavol_tapdec decodes it).
- T_k is code k's tap, the node n_k units of 600 Ohm from OUT: n = 334, 277, 223, 175, 134, 101, 75,
  55, 40 for k = 0..8 (668 units in all, 400 kOhm, W = 2.85 um res_high_po).
- String P runs from INP to OUTN and its tap selector drives VIP; string N runs from INN to OUTP and
  drives VIN. A rise at VIP lowers OUTN: OUTP - OUTN = A (VIP - VIN).
- Bias currents, papavol_bias to papavol_amp: IBN is a current of 4 uA nominal that papavol_bias
  sources into the amplifier (inside papavol_amp it lands on a diode-connected NMOS to VSS, gate near
  0.5 to 0.8 V). IBP is a current of 4 uA nominal that papavol_bias sinks from the amplifier (inside
  papavol_amp it comes out of a diode-connected PMOS from VDD, gate near VDD - 0.5 to 0.9 V). Both are
  off in PD; papavol_amp pulls its own gates to the rails while PD = 1. The currents follow 1/R of
  res_high_po (beta multiplier), so the amplifier's gm tracks the string.
- BOK: a logic output of papavol_bias, high once the bias current is above 80% of nominal and the
  supply leaves the amplifier its headroom (review R17); low in PD, at power-up and during a supply dip.