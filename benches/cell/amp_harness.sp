* Papavol amp test harness (included by the benches/cell/amp_*.sp decks; not a deck of its own).
* amp_string: one ideal 400 kOhm string, IN (source) to OUT (amp output), tap TAP -> switch RSW -> VX.
* n = units from OUT (334: 0 dB, 40: -24 dB, 0: mute, tap at the output end). 668 units of 600 Ohm,
* 1.2 pF distributed to VSS (1.8 fF per unit), each side split into 4 segments.
.subckt amp_string IN OUT VX VSS n=334 rsw=5k
.param nin={668-n} cu={1.2p/668}
R1 IN a1 {nin*150}
R2 a1 a2 {nin*150}
R3 a2 a3 {nin*150}
R4 a3 T {nin*150}
R5 T b1 {max(n*150,1m)}
R6 b1 b2 {max(n*150,1m)}
R7 b2 b3 {max(n*150,1m)}
R8 b3 OUT {max(n*150,1m)}
C1 a1 VSS {nin/4*cu}
C2 a2 VSS {nin/4*cu}
C3 a3 VSS {nin/4*cu}
CT T VSS {(nin/8+n/8)*cu+1a}
C5 b1 VSS {n/4*cu+1a}
C6 b2 VSS {n/4*cu+1a}
C7 b3 VSS {n/4*cu+1a}
C8 OUT VSS {n/8*cu+1a}
RSW T VX {rsw}
.ends
* amp_dut: the amplifier with ideal bias currents (kb scales both), strings, load 10k || 20 pF diff
* plus cl from each output to VSS.
.subckt amp_dut INP INN OUTP OUTN VIP VIN VDD VSS PD SHORT n=334 rsw=5k kb=1 cl=20p
Ibn VDD IBN {4u*kb}
Ibp IBP VSS {4u*kb}
XSP INP OUTN VIP VSS amp_string n={n} rsw={rsw}
XSN INN OUTP VIN VSS amp_string n={n} rsw={rsw}
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS papavol_amp
RL OUTP OUTN 10k
CLD OUTP OUTN 20p
CLP OUTP VSS {cl}
CLN OUTN VSS {cl}
.ends
