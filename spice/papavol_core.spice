* papavol_core: Papavol without its sequencer. Hand-written SPICE, one level above the leaf cells.
* The two strings, their tap selectors, the amplifier, the bias generator and the tap decoder: what
* the static benches hold, with CODE[3:0], MUTE and SHORT driven from outside and BOK brought out.
*
* String P runs from INP to OUTN and its selected tap drives VIP; string N runs from INN to OUTP and
* drives VIN. A rise at VIP lowers OUTN, so each side closes its own inverting loop, and
* OUTP - OUTN = (Rf/Rin) (INP - INN). Internal nets: VIP, VIN (amplifier inputs), TP0..TP8 and TN0..TN8
* (taps), SEL0..SEL9 (one-hot tap select), IBN and IBP (bias currents).
.include ../build/logic/papavol_tapdec.spice

.subckt papavol_core INP INN OUTP OUTN VDD VSS PD CODE3 CODE2 CODE1 CODE0 MUTE SHORT BOK
xstrp INP OUTN TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 VSS papavol_string
xselp TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 OUTN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ VIP VDD VSS papavol_tapsel
xstrn INN OUTP TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 VSS papavol_string
xseln TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 OUTP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ VIN VDD VSS papavol_tapsel
xamp VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS papavol_amp
xbias PD IBN IBP BOK VDD VSS papavol_bias
xdec CODE3 CODE2 CODE1 CODE0 MUTE SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VDD VSS papavol_tapdec
.ends papavol_core
