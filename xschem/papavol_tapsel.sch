v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {papavol_tapsel: the tap selector.
Ten switches onto VX. SELk = 1 connects Tk (k = 0..8) to VX, SEL9 = 1 connects OUT.
Each switch k: MN[k] (lvt NMOS, gate SELk) in parallel with MP[k] (lvt PMOS, gate SELBk);
SELBk = not SELk from a local inverter MIP[k]/MIN[k]. Vector instances [9:0]: element 9 is the OUT switch,
element k < 9 the Tk switch. Each element is its own instance (no m/mult).
On-resistance: benches/cell/tapsel_ron.sp.} -420 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MN[9:0]
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 1 0 {name=l1 sig_type=std_logic lab=OUT,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=SEL9,SEL8,SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
C {devices/lab_pin.sym} 20 -170 3 0 {name=l3 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {MN W/L 4/0.15 lvt, body VSS (a body tied to source would need a deep n-well; not used): lowest
threshold at the shortest L. With MP 5/0.35 the worst on-resistance over VX = VDD/4..3VDD/4 at ss -40 C
is about 4.9 kOhm nominal and 5.7 kOhm worst of 10 mismatch samples x 10 switches (limit 10 kOhm);
MN 3 / MP 4 gave 6.7 nominal and 8.0 kOhm with mismatch: too little margin. An off MN has its gate at VSS
and source/drain at VDD/4 or more (Vgs <= -0.4 V); the nine off switches leak at most about 20 pA into VX
at ff 85 C with VX and taps within VDD/4..3VDD/4 (simulated in the first cut)} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP[9:0]
L=0.35
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 1 0 {name=l5 sig_type=std_logic lab=OUT,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=SELB9,SELB8,SELB7,SELB6,SELB5,SELB4,SELB3,SELB2,SELB1,SELB0}
C {devices/lab_pin.sym} 20 30 3 0 {name=l7 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 20 0 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {MP W/L 5/0.35 lvt (minimum L of the lvt PMOS, lowest threshold), body VDD in the shared n-well:
a body tied to its source would need its own well, and that well diode forward-biases whenever the off
switch's far terminal sits a few hundred mV above it (taps and VX differ by that much), so body to VDD
and a wider device instead. W sets the ss mid-supply on-resistance (with MN 3: MP W 2 11.6 kOhm,
W 4 6.7 kOhm; MN 4 / MP 5: 4.9 kOhm). Off MP: gate at VDD, Vsg <= -0.4 V within the VX range} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MIP[9:0]
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=SEL9,SEL8,SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
C {devices/lab_pin.sym} 20 230 3 0 {name=l11 sig_type=std_logic lab=SELB9,SELB8,SELB7,SELB6,SELB5,SELB4,SELB3,SELB2,SELB1,SELB0}
C {devices/lab_pin.sym} 20 200 2 0 {name=l12 sig_type=std_logic lab=VDD}
T {MIP W/L 1/0.5 standard PMOS: drives only MP's gate (about 20 fF); L 0.5 so that the off PMOS leaks
about 0.004 nA/um at ff 85 C (simulated at W 1; L 0.15 would leak 44 nA/um): in PD it blocks VDD to VSS
in SEL9's inverter} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MIN[9:0]
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 1 0 {name=l13 sig_type=std_logic lab=SELB9,SELB8,SELB7,SELB6,SELB5,SELB4,SELB3,SELB2,SELB1,SELB0}
C {devices/lab_pin.sym} -20 400 0 0 {name=l14 sig_type=std_logic lab=SEL9,SEL8,SEL7,SEL6,SEL5,SEL4,SEL3,SEL2,SEL1,SEL0}
C {devices/lab_pin.sym} 20 430 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {MIN W/L 0.42/0.15 standard NMOS, minimum size: pulls MP's gate to VSS; off leakage about 0.03 nA/um
at ff 85 C (simulated at W 0.42), under 0.1 nA/um, so it blocks VDD to VSS in the nine deselected inverters in PD} 60 350 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=T0}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=T1}
C {devices/iopin.sym} -400 -340 0 0 {name=p3 lab=T2}
C {devices/iopin.sym} -400 -310 0 0 {name=p4 lab=T3}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=T4}
C {devices/iopin.sym} -400 -250 0 0 {name=p6 lab=T5}
C {devices/iopin.sym} -400 -220 0 0 {name=p7 lab=T6}
C {devices/iopin.sym} -400 -190 0 0 {name=p8 lab=T7}
C {devices/iopin.sym} -400 -160 0 0 {name=p9 lab=T8}
C {devices/iopin.sym} -400 -130 0 0 {name=p10 lab=OUT}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=SEL0}
C {devices/ipin.sym} -400 -70 0 0 {name=p12 lab=SEL1}
C {devices/ipin.sym} -400 -40 0 0 {name=p13 lab=SEL2}
C {devices/ipin.sym} -400 -10 0 0 {name=p14 lab=SEL3}
C {devices/ipin.sym} -400 20 0 0 {name=p15 lab=SEL4}
C {devices/ipin.sym} -400 50 0 0 {name=p16 lab=SEL5}
C {devices/ipin.sym} -400 80 0 0 {name=p17 lab=SEL6}
C {devices/ipin.sym} -400 110 0 0 {name=p18 lab=SEL7}
C {devices/ipin.sym} -400 140 0 0 {name=p19 lab=SEL8}
C {devices/ipin.sym} -400 170 0 0 {name=p20 lab=SEL9}
C {devices/iopin.sym} -400 200 0 0 {name=p21 lab=VX}
C {devices/iopin.sym} -400 230 0 0 {name=p22 lab=VDD}
C {devices/iopin.sym} -400 260 0 0 {name=p23 lab=VSS}
T {Wire-load estimates (schematic only): VX, the bus along the ten switches and its wire to the
amplifier input (about 120 um of metal); each SELB, the inverter to its PMOS gate (about 10 um).} 400 -560 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 -440 0 0 {name=CWX
m=1
value=25f
}
C {devices/lab_pin.sym} 500 -470 0 0 {name=lw1 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 500 -410 0 0 {name=lw2 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 -440 0 0 {name=CWB[9:0]
m=1
value=2f
}
C {devices/lab_pin.sym} 700 -470 0 0 {name=lw3 sig_type=std_logic lab=SELB9,SELB8,SELB7,SELB6,SELB5,SELB4,SELB3,SELB2,SELB1,SELB0}
C {devices/lab_pin.sym} 700 -410 0 0 {name=lw4 sig_type=std_logic lab=VSS}
