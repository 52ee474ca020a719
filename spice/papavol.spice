* papavol: the Papavol macro. Hand-written SPICE: papavol_core and the wake-up sequencer papavol_ctrl
* (synthesised to sky130_fd_sc_hd, simulated as the kit cells' transistors).
* Internal nets: CODE0..CODE3 (registered gain code), MUTE, SHORT, BOK, and those of papavol_core
* under xcore.
.include papavol_core.spice
.include ../build/logic/papavol_ctrl.spice

.subckt papavol INP INN OUTP OUTN VDD VSS PD CLK VOCTL3 VOCTL2 VOCTL1 VOCTL0
xcore INP INN OUTP OUTN VDD VSS PD CODE3 CODE2 CODE1 CODE0 MUTE SHORT BOK papavol_core
xctrl CLK PD BOK VOCTL3 VOCTL2 VOCTL1 VOCTL0 CODE3 CODE2 CODE1 CODE0 MUTE SHORT VDD VSS papavol_ctrl
.ends papavol
