* papavol: the Papavol macro, papavol_core with its sequencer papavol_ctrl in mixed mode
* The sequencer's interior runs as gate-level Icarus (d_cosim), the kit's cells at its pins as transistors.
.include papavol_core.spice
.include ../build/logic/papavol_ctrl_cosim.spice

.subckt papavol INP INN OUTP OUTN VDD VSS PD CLK VOCTL3 VOCTL2 VOCTL1 VOCTL0
xcore INP INN OUTP OUTN VDD VSS PD CODE3 CODE2 CODE1 CODE0 MUTE SHORT BOK papavol_core
xctrl CLK PD BOK VOCTL3 VOCTL2 VOCTL1 VOCTL0 CODE3 CODE2 CODE1 CODE0 MUTE SHORT VDD VSS papavol_ctrl_cosim
* wire-load estimates between the blocks (until the macro is drawn)
cwmute MUTE VSS 15f
cwshort SHORT VSS 15f
cwbok BOK VSS 10f
cwc3 CODE3 VSS 15f
cwc2 CODE2 VSS 15f
cwc1 CODE1 VSS 15f
cwc0 CODE0 VSS 15f
.ends papavol
