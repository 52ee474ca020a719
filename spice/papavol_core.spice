* papavol_core: Papavol without its sequencer
.include ../build/logic/papavol_tapdec.spice

.subckt papavol_core INP INN OUTP OUTN VDD VSS PD CODE3 CODE2 CODE1 CODE0 MUTE SHORT BOK
* side P: string INP to OUTN, its tap onto VIP
xstrp INP OUTN TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 VSS papavol_string
xselp TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 OUTN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ VIP VDD VSS papavol_tapsel
* side N: string INN to OUTP, its tap onto VIN
xstrn INN OUTP TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 VSS papavol_string
xseln TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 OUTP SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9
+ VIN VDD VSS papavol_tapsel
xamp VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS papavol_amp
xbias PD IBN IBP BOK VDD VSS papavol_bias
xdec CODE3 CODE2 CODE1 CODE0 MUTE SEL9 SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 VDD VSS papavol_tapdec
* wire-load estimates between the blocks (until the macro is drawn)
cwop OUTP VSS 40f
cwon OUTN VSS 40f
cwibn IBN VSS 15f
cwibp IBP VSS 15f
cwsel0 SEL0 VSS 25f
cwsel1 SEL1 VSS 25f
cwsel2 SEL2 VSS 25f
cwsel3 SEL3 VSS 25f
cwsel4 SEL4 VSS 25f
cwsel5 SEL5 VSS 25f
cwsel6 SEL6 VSS 25f
cwsel7 SEL7 VSS 25f
cwsel8 SEL8 VSS 25f
cwsel9 SEL9 VSS 25f
.ends papavol_core
