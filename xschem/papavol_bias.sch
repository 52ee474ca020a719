v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {papavol_bias: self-biased beta-multiplier bias generator with start-up, supply supervision (BOK) and power-down} 0 -400 0 0 0.6 0.6 {}
T {IBN: 4 uA sourced into the amplifier's NMOS diode; IBP: 4 uA sunk from its PMOS diode (doc/interfaces.md). BOK high once the reference runs above 80% and the supply leaves the amplifier its headroom.} 0 -330 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -200 0 0 {name=p0 lab=PD}
C {devices/opin.sym} 200 -200 0 0 {name=p1 lab=IBN}
C {devices/opin.sym} 400 -200 0 0 {name=p2 lab=IBP}
C {devices/opin.sym} 600 -200 0 0 {name=p3 lab=BOK}
C {devices/iopin.sym} 800 -200 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 1000 -200 0 0 {name=p5 lab=VSS}

T {CORE: beta multiplier (I = n VT ln8 / R, so the amplifier's gm tracks 1/R of res_high_po)} 0 -60 0 0 0.45 0.45 {}
L 4 -40 -80 2100 -80 {}
L 4 -40 -80 -40 900 {}
L 4 -40 900 2100 900 {}
L 4 2100 -80 2100 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 100 0 0 {name=MP3 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=lmp3s lab=VDD}
C {devices/lab_pin.sym} 80 100 0 1 {name=lmp3g lab=VP}
C {devices/lab_pin.sym} 120 130 0 0 {name=lmp3d lab=VP}
C {devices/lab_pin.sym} 120 100 0 0 {name=lmp3b lab=VDD}
T {MP3: PMOS diode of the multiplier, 8/2 pfet_01v8, the PMOS unit (0.5 uA at tt);
standard device for PD leakage, L 2 for output resistance} 200 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP4 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=lmp4s lab=VDD}
C {devices/lab_pin.sym} 880 100 0 1 {name=lmp4g lab=VP}
C {devices/lab_pin.sym} 920 130 0 0 {name=lmp4d lab=VN}
C {devices/lab_pin.sym} 920 100 0 0 {name=lmp4b lab=VDD}
T {MP4: 1 unit, mirrors MN2's current into MN1} 1000 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=MN2[7:0] W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=lmn2d lab=VP}
C {devices/lab_pin.sym} 80 400 0 1 {name=lmn2g lab=VN}
C {devices/lab_pin.sym} 120 430 0 0 {name=lmn2s lab=VS}
C {devices/lab_pin.sym} 120 400 0 0 {name=lmn2b lab=VSS}
T {MN2[7:0]: 8 units of MN1 (K = 8, separate instances), weak inversion: dVgs = I R sets I;
lvt 8/2: matching, 0.02 nA/um off} 200 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 400 0 0 {name=MN1 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 0 {name=lmn1d lab=VN}
C {devices/lab_pin.sym} 880 400 0 1 {name=lmn1g lab=VN}
C {devices/lab_pin.sym} 920 430 0 0 {name=lmn1s lab=VSS}
C {devices/lab_pin.sym} 920 400 0 0 {name=lmn1b lab=VSS}
T {MN1: NMOS diode of the multiplier, the NMOS unit (lvt 8/2, 0.5 uA at tt)} 1000 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 120 700 0 0 {name=R[29:0] W=2.85 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 670 0 0 {name=lrp lab=VS,VR[28:0]}
C {devices/lab_pin.sym} 120 730 0 0 {name=lrm lab=VR[28:0],VSS}
C {devices/lab_pin.sym} 100 700 0 1 {name=lrb lab=VSS}
T {R[29:0]: 30 units of res_high_po 2.85/40 in series (163 kOhm at tt): sets 0.5 uA a branch;
W 2.85 like the strings, so I R and the strings' R track} 200 670 0 0 0.15 0.15 {}

T {OUTPUTS: IBN = 8 PMOS units sourced, IBP = 8 NMOS units sunk} 2300 -60 0 0 0.45 0.45 {}
L 4 2260 -80 4100 -80 {}
L 4 2260 -80 2260 900 {}
L 4 2260 900 4100 900 {}
L 4 4100 -80 4100 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MP10[7:0] W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=lmp10s lab=VDD}
C {devices/lab_pin.sym} 2380 100 0 1 {name=lmp10g lab=VP}
C {devices/lab_pin.sym} 2420 130 0 0 {name=lmp10d lab=IBN}
C {devices/lab_pin.sym} 2420 100 0 0 {name=lmp10b lab=VDD}
T {MP10[7:0]: IBN = 8 x 0.5 = 4 uA sourced; L 2: within 2% over +-0.15 V at the pin} 2500 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 100 0 0 {name=MP5 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 0 {name=lmp5s lab=VDD}
C {devices/lab_pin.sym} 3180 100 0 1 {name=lmp5g lab=VP}
C {devices/lab_pin.sym} 3220 130 0 0 {name=lmp5d lab=VNB}
C {devices/lab_pin.sym} 3220 100 0 0 {name=lmp5b lab=VDD}
T {MP5: 1 unit, feeds the IBP mirror, so IBP follows the PMOS current like IBN} 3300 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MN5 W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 370 0 0 {name=lmn5d lab=VNB}
C {devices/lab_pin.sym} 3180 400 0 1 {name=lmn5g lab=VNB}
C {devices/lab_pin.sym} 3220 430 0 0 {name=lmn5s lab=VSS}
C {devices/lab_pin.sym} 3220 400 0 0 {name=lmn5b lab=VSS}
T {MN5: diode of the IBP mirror, nfet_01v8 4/8 (less DIBL than lvt, 0.003 nA/um off)} 3300 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MN10[7:0] W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=lmn10d lab=IBP}
C {devices/lab_pin.sym} 2380 400 0 1 {name=lmn10g lab=VNB}
C {devices/lab_pin.sym} 2420 430 0 0 {name=lmn10s lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 0 {name=lmn10b lab=VSS}
T {MN10[7:0]: IBP = 8 units of MN5 = 4 uA sunk; L 8: within 2% over +-0.15 V at the pin} 2500 370 0 0 0.15 0.15 {}

T {START-UP: latch S/Q, preset by PD and re-armed by the headroom flag H (a supply dip)} 0 1040 0 0 0.45 0.45 {}
L 4 -40 1020 2100 1020 {}
L 4 -40 1020 -40 2500 {}
L 4 -40 2500 2100 2500 {}
L 4 2100 1020 2100 2500 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MST W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1170 0 0 {name=lmstd lab=VP}
C {devices/lab_pin.sym} 80 1200 0 1 {name=lmstg lab=ST}
C {devices/lab_pin.sym} 120 1230 0 0 {name=lmsts lab=VSS}
C {devices/lab_pin.sym} 120 1200 0 0 {name=lmstb lab=VSS}
T {MST: pulls VP down while ST (S and not PD); 0.42/8 keeps the injection,
and the output overshoot after PD falls, small (L 4: IBN peaked at 19x)} 200 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1200 0 0 {name=MSD[7:0] W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=lmsdd lab=S}
C {devices/lab_pin.sym} 880 1200 0 1 {name=lmsdg lab=VN}
C {devices/lab_pin.sym} 920 1230 0 0 {name=lmsds lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=lmsdb lab=VSS}
T {MSD[7:0]: 8 MN1 units: 4 uA once the reference runs, several times MSU,
so S falls; zero Vds afterwards} 1000 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1150 0 0 {name=MSU1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1120 0 0 {name=lmsu1s lab=VDD}
C {devices/lab_pin.sym} 1480 1150 0 1 {name=lmsu1g lab=Q}
C {devices/lab_pin.sym} 1520 1180 0 0 {name=lmsu1d lab=SU1}
C {devices/lab_pin.sym} 1520 1150 0 0 {name=lmsu1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1300 0 0 {name=MSU2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 0 {name=lmsu2s lab=SU1}
C {devices/lab_pin.sym} 1480 1300 0 1 {name=lmsu2g lab=Q}
C {devices/lab_pin.sym} 1520 1330 0 0 {name=lmsu2d lab=SU2}
C {devices/lab_pin.sym} 1520 1300 0 0 {name=lmsu2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1450 0 0 {name=MSU3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1420 0 0 {name=lmsu3s lab=SU2}
C {devices/lab_pin.sym} 1480 1450 0 1 {name=lmsu3g lab=Q}
C {devices/lab_pin.sym} 1520 1480 0 0 {name=lmsu3d lab=S}
C {devices/lab_pin.sym} 1520 1450 0 0 {name=lmsu3b lab=VDD}
T {MSU1-3: weak pull-up of S while Q is low, three lvt 0.42/8 in series
(about 1 uA at ff, under MSD's 4 uA); lvt so that it pulls S up from
VDD ~ 0.6 V at ss; off (gate Q = VDD) once started} 1600 1270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=MPQ W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 0 {name=lmpqs lab=VDD}
C {devices/lab_pin.sym} 80 1500 0 1 {name=lmpqg lab=VP}
C {devices/lab_pin.sym} 120 1530 0 0 {name=lmpqd lab=Q}
C {devices/lab_pin.sym} 120 1500 0 0 {name=lmpqb lab=VDD}
T {MPQ: a quarter PMOS unit (~0.12 uA): pulls Q high once the reference runs;
no current with VP at VDD} 200 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1500 0 0 {name=MQN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=lmqnd lab=Q}
C {devices/lab_pin.sym} 880 1500 0 1 {name=lmqng lab=S}
C {devices/lab_pin.sym} 920 1530 0 0 {name=lmqns lab=VSS}
C {devices/lab_pin.sym} 920 1500 0 0 {name=lmqnb lab=VSS}
T {MQN: holds Q low while S is high (latch feedback); lvt 0.42/1 so that
it holds from low VDD in a slow ramp; 0.02 nA/um off} 1000 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1800 0 0 {name=MQR W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1770 0 0 {name=lmqrd lab=Q}
C {devices/lab_pin.sym} 80 1800 0 1 {name=lmqrg lab=H}
C {devices/lab_pin.sym} 120 1830 0 0 {name=lmqrs lab=VSS}
C {devices/lab_pin.sym} 120 1800 0 0 {name=lmqrb lab=VSS}
T {MQR: re-arms the latch: Q low while H (no headroom) is high, so a supply dip
or a slow ramp leaves S free to rise if the reference has stopped;
lvt 0.42/0.5 so that it works from VDD ~ 0.8 V at ss (zero Vds in PD)} 200 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MQP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=lmqpd lab=Q}
C {devices/lab_pin.sym} 880 1800 0 1 {name=lmqpg lab=PD}
C {devices/lab_pin.sym} 920 1830 0 0 {name=lmqps lab=VSS}
C {devices/lab_pin.sym} 920 1800 0 0 {name=lmqpb lab=VSS}
T {MQP: PD presets Q low ('not started')} 1000 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1800 0 0 {name=MSP5 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1770 0 0 {name=lmsp5s lab=VDD}
C {devices/lab_pin.sym} 1480 1800 0 1 {name=lmsp5g lab=PDB}
C {devices/lab_pin.sym} 1520 1830 0 0 {name=lmsp5d lab=S}
C {devices/lab_pin.sym} 1520 1800 0 0 {name=lmsp5b lab=VDD}
T {MSP5: PD presets S high; no current (MSD off)} 1600 1770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2100 0 0 {name=MCS W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2070 0 0 {name=lmcsd lab=S}
C {devices/lab_pin.sym} 80 2100 0 1 {name=lmcsg lab=VDD}
C {devices/lab_pin.sym} 120 2130 0 0 {name=lmcss lab=S}
C {devices/lab_pin.sym} 120 2100 0 0 {name=lmcsb lab=VSS}
T {MCS: ~0.13 pF from VDD to S: S follows a fast VDD rise, so the latch
starts 'not started' after a fast power-up or a fast return from a dip} 200 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2100 0 0 {name=MCQ W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2070 0 0 {name=lmcqd lab=VSS}
C {devices/lab_pin.sym} 880 2100 0 1 {name=lmcqg lab=Q}
C {devices/lab_pin.sym} 920 2130 0 0 {name=lmcqs lab=VSS}
C {devices/lab_pin.sym} 920 2100 0 0 {name=lmcqb lab=VSS}
T {MCQ: ~0.5 pF from Q to VSS, several times MSU's gate coupling to VDD:
Q stays low while VDD ramps} 1000 2070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2350 0 0 {name=MI1P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2320 0 0 {name=lmi1ps lab=VDD}
C {devices/lab_pin.sym} 80 2350 0 1 {name=lmi1pg lab=S}
C {devices/lab_pin.sym} 120 2380 0 0 {name=lmi1pd lab=SN}
C {devices/lab_pin.sym} 120 2350 0 0 {name=lmi1pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 2350 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2320 0 0 {name=lmi1nd lab=SN}
C {devices/lab_pin.sym} 280 2350 0 1 {name=lmi1ng lab=S}
C {devices/lab_pin.sym} 320 2380 0 0 {name=lmi1ns lab=VSS}
C {devices/lab_pin.sym} 320 2350 0 0 {name=lmi1nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 2350 0 0 {name=MI2P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 2320 0 0 {name=lmi2ps lab=VDD}
C {devices/lab_pin.sym} 480 2350 0 1 {name=lmi2pg lab=SN}
C {devices/lab_pin.sym} 520 2380 0 0 {name=lmi2pd lab=S2}
C {devices/lab_pin.sym} 520 2350 0 0 {name=lmi2pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 2350 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2320 0 0 {name=lmi2nd lab=S2}
C {devices/lab_pin.sym} 680 2350 0 1 {name=lmi2ng lab=SN}
C {devices/lab_pin.sym} 720 2380 0 0 {name=lmi2ns lab=VSS}
C {devices/lab_pin.sym} 720 2350 0 0 {name=lmi2nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2300 0 0 {name=MGP0 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2270 0 0 {name=lmgp0s lab=VDD}
C {devices/lab_pin.sym} 1080 2300 0 1 {name=lmgp0g lab=SN}
C {devices/lab_pin.sym} 1120 2330 0 0 {name=lmgp0d lab=MG_0}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=lmgp0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2420 0 0 {name=MGP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 2390 0 0 {name=lmgp1s lab=MG_0}
C {devices/lab_pin.sym} 1080 2420 0 1 {name=lmgp1g lab=PD}
C {devices/lab_pin.sym} 1120 2450 0 0 {name=lmgp1d lab=ST}
C {devices/lab_pin.sym} 1120 2420 0 0 {name=lmgp1b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2350 0 0 {name=MGN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2320 0 0 {name=lmgn0d lab=ST}
C {devices/lab_pin.sym} 1280 2350 0 1 {name=lmgn0g lab=SN}
C {devices/lab_pin.sym} 1320 2380 0 0 {name=lmgn0s lab=VSS}
C {devices/lab_pin.sym} 1320 2350 0 0 {name=lmgn0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2350 0 0 {name=MGN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2320 0 0 {name=lmgn1d lab=ST}
C {devices/lab_pin.sym} 1480 2350 0 1 {name=lmgn1g lab=PD}
C {devices/lab_pin.sym} 1520 2380 0 0 {name=lmgn1s lab=VSS}
C {devices/lab_pin.sym} 1520 2350 0 0 {name=lmgn1b lab=VSS}
T {MI1, MI2: S -> SN -> S2 (a clean S); MG: NOR(SN, PD) -> ST = S and not PD.
Logic devices: nfet_01v8 0.42/0.15, pfet_01v8 0.42/0.5 (L 0.5: 0.0006 nA/um off in PD)} 0 2440 0 0 0.15 0.15 {}

T {SUPERVISION 1: current detectors C1, C2 (low once the reference and the IBP path carry well over half their current)} 2300 1040 0 0 0.45 0.45 {}
L 4 2260 1020 4700 1020 {}
L 4 2260 1020 2260 2500 {}
L 4 2260 2500 4700 2500 {}
L 4 4700 1020 4700 2500 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MNR[2:0] W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=lmnrd lab=VA}
C {devices/lab_pin.sym} 2380 1200 0 1 {name=lmnrg lab=VN}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=lmnrs lab=VSR}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=lmnrb lab=VSS}
T {MNR[2:0]: 3 units (MN2 has 8) on a copy of R: a reduced replica fr(VN) of MN2's current,
0.7 of the settled current: C1, C2 say 'the reference runs' with 30% of margin for mismatch
(4 units, 21%, left C1 and C2 at mid-rail in 1 of 40 draws at tt; 5 units failed in 2 of 6 at ss)} 2500 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2420 1500 0 0 {name=RQ[29:0] W=2.85 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=lrqp lab=VSR,VQ[28:0]}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=lrqm lab=VQ[28:0],VSS}
C {devices/lab_pin.sym} 2400 1500 0 1 {name=lrqb lab=VSS}
T {RQ[29:0]: 30 units = R, as under MN2} 2500 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1200 0 0 {name=MPA W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 1170 0 0 {name=lmpas lab=VDD}
C {devices/lab_pin.sym} 3280 1200 0 1 {name=lmpag lab=VA}
C {devices/lab_pin.sym} 3320 1230 0 0 {name=lmpad lab=VA}
C {devices/lab_pin.sym} 3320 1200 0 0 {name=lmpab lab=VDD}
T {MPA: diode taking fr(VN), lvt 16/4 (MPB, MPC alike: 8/2 mismatched by about 8% in current);
lvt keeps the replica saturated where MN2 is in triode} 3400 1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 1500 0 0 {name=MPB W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 1470 0 0 {name=lmpbs lab=VDD}
C {devices/lab_pin.sym} 3280 1500 0 1 {name=lmpbg lab=VA}
C {devices/lab_pin.sym} 3320 1530 0 0 {name=lmpbd lab=C1}
C {devices/lab_pin.sym} 3320 1500 0 0 {name=lmpbb lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 1700 0 0 {name=MNB W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 1670 0 0 {name=lmnbd lab=C1}
C {devices/lab_pin.sym} 3280 1700 0 1 {name=lmnbg lab=VN}
C {devices/lab_pin.sym} 3320 1730 0 0 {name=lmnbs lab=VSS}
C {devices/lab_pin.sym} 3320 1700 0 0 {name=lmnbb lab=VSS}
T {MPB, MNB: C1 pulled up with fr(VN), down with f1(VN) (unit devices: same bins);
C1 low once the reference runs at well over half its current} 3400 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 1500 0 0 {name=MPC W=16 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 1470 0 0 {name=lmpcs lab=VDD}
C {devices/lab_pin.sym} 3980 1500 0 1 {name=lmpcg lab=VA}
C {devices/lab_pin.sym} 4020 1530 0 0 {name=lmpcd lab=C2}
C {devices/lab_pin.sym} 4020 1500 0 0 {name=lmpcb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1700 0 0 {name=MNC W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1670 0 0 {name=lmncd lab=C2}
C {devices/lab_pin.sym} 3980 1700 0 1 {name=lmncg lab=VNB}
C {devices/lab_pin.sym} 4020 1730 0 0 {name=lmncs lab=VSS}
C {devices/lab_pin.sym} 4020 1700 0 0 {name=lmncb lab=VSS}
T {MPC, MNC (an MN5 unit): C2 low once the IBP path carries more than fr(VN)} 4100 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 2000 0 0 {name=MNBH W=2 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 1970 0 0 {name=lmnbhd lab=C1H}
C {devices/lab_pin.sym} 3280 2000 0 1 {name=lmnbhg lab=VN}
C {devices/lab_pin.sym} 3320 2030 0 0 {name=lmnbhs lab=VSS}
C {devices/lab_pin.sym} 3320 2000 0 0 {name=lmnbhb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 2250 0 0 {name=MNBS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 2220 0 0 {name=lmnbsd lab=C1}
C {devices/lab_pin.sym} 3280 2250 0 1 {name=lmnbsg lab=BOK}
C {devices/lab_pin.sym} 3320 2280 0 0 {name=lmnbss lab=C1H}
C {devices/lab_pin.sym} 3320 2250 0 0 {name=lmnbsb lab=VSS}
T {MNBH (a quarter MN1 unit) through MNBS while BOK is high: C1 sits firmly low
once settled (no mid-rail NOR input: 1 uA of crowbar at ff without it)} 3400 1970 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2000 0 0 {name=MNCH W=2 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 1970 0 0 {name=lmnchd lab=C2H}
C {devices/lab_pin.sym} 3980 2000 0 1 {name=lmnchg lab=VNB}
C {devices/lab_pin.sym} 4020 2030 0 0 {name=lmnchs lab=VSS}
C {devices/lab_pin.sym} 4020 2000 0 0 {name=lmnchb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2250 0 0 {name=MNCS W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 2220 0 0 {name=lmncsd lab=C2}
C {devices/lab_pin.sym} 3980 2250 0 1 {name=lmncsg lab=BOK}
C {devices/lab_pin.sym} 4020 2280 0 0 {name=lmncss lab=C2H}
C {devices/lab_pin.sym} 4020 2250 0 0 {name=lmncsb lab=VSS}
T {MNCH (a quarter of MN5's W/L) through MNCS while BOK is high} 4100 1970 0 0 0.15 0.15 {}

T {SUPERVISION 2: headroom. H1 replicates the amplifier's input stack, H2 is a floor; H = NAND(K1, K2) is high while either lacks headroom} 0 2640 0 0 0.45 0.45 {}
L 4 -40 2620 4700 2620 {}
L 4 -40 2620 -40 3900 {}
L 4 -40 3900 4700 3900 {}
L 4 4700 2620 4700 3900 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 2800 0 0 {name=MH1P W=0.84 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 2770 0 0 {name=lmh1ps lab=VDD}
C {devices/lab_pin.sym} 80 2800 0 1 {name=lmh1pg lab=D1}
C {devices/lab_pin.sym} 120 2830 0 0 {name=lmh1pd lab=D1}
C {devices/lab_pin.sym} 120 2800 0 0 {name=lmh1pb lab=VDD}
T {MH1P: the p pair's Vsg, pfet_01v8_lvt diode 0.84/7 at high density (about 0.12 V of
overdrive at ss); L 7 sets H1's rise at about 1.52 V at ss (6: 1.50, 7.5: 1.53); W 0.84 for
matching (0.42/3.5 spread the rise by 24 mV, sigma, at ss)} 200 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3050 0 0 {name=MH1N W=0.84 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3020 0 0 {name=lmh1nd lab=D1}
C {devices/lab_pin.sym} 80 3050 0 1 {name=lmh1ng lab=D1}
C {devices/lab_pin.sym} 120 3080 0 0 {name=lmh1ns lab=E1}
C {devices/lab_pin.sym} 120 3050 0 0 {name=lmh1nb lab=VSS}
T {MH1N: the n pair's Vgs, nfet_01v8_lvt diode 0.84/8 at high density} 200 3020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3300 0 0 {name=MH1T W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3270 0 0 {name=lmh1td lab=E1}
C {devices/lab_pin.sym} 80 3300 0 1 {name=lmh1tg lab=VN}
C {devices/lab_pin.sym} 120 3330 0 0 {name=lmh1ts lab=VSS}
C {devices/lab_pin.sym} 120 3300 0 0 {name=lmh1tb lab=VSS}
T {MH1T: the tails, an MN1 unit: the stack takes 0.5 uA while the supply covers
Vsg + Vgs + its saturation voltage, less below} 200 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2800 0 0 {name=MH1M W=0.84 L=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=lmh1ms lab=VDD}
C {devices/lab_pin.sym} 980 2800 0 1 {name=lmh1mg lab=D1}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=lmh1md lab=K1}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=lmh1mb lab=VDD}
T {MH1M: copies the stack's current into K1} 1100 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3000 0 0 {name=MH1R0 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2970 0 0 {name=lmh1r0d lab=K1}
C {devices/lab_pin.sym} 980 3000 0 1 {name=lmh1r0g lab=VN}
C {devices/lab_pin.sym} 1020 3030 0 0 {name=lmh1r0s lab=R1A}
C {devices/lab_pin.sym} 1020 3000 0 0 {name=lmh1r0b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3150 0 0 {name=MH1R1 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 3120 0 0 {name=lmh1r1d lab=R1A}
C {devices/lab_pin.sym} 980 3150 0 1 {name=lmh1r1g lab=VN}
C {devices/lab_pin.sym} 1020 3180 0 0 {name=lmh1r1s lab=R1B}
C {devices/lab_pin.sym} 1020 3150 0 0 {name=lmh1r1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 3300 0 0 {name=MH1R2 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 3270 0 0 {name=lmh1r2d lab=R1B}
C {devices/lab_pin.sym} 980 3300 0 1 {name=lmh1r2g lab=VN}
C {devices/lab_pin.sym} 1020 3330 0 0 {name=lmh1r2s lab=VSS}
C {devices/lab_pin.sym} 1020 3300 0 0 {name=lmh1r2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3300 0 0 {name=MH1H W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3270 0 0 {name=lmh1hd lab=R1B}
C {devices/lab_pin.sym} 1280 3300 0 1 {name=lmh1hg lab=XB}
C {devices/lab_pin.sym} 1320 3330 0 0 {name=lmh1hs lab=VSS}
C {devices/lab_pin.sym} 1320 3300 0 0 {name=lmh1hb lab=VSS}
T {MH1R0-2: the reference, MN1 units in series: two (half the stack's current) while
BOK is low, three once BOK is high (MH1H, gate XB, bypasses MH1R2): K1 high once the
stack carries more than the reference; hysteresis about 80 mV at ss} 1400 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2800 0 0 {name=MH2P W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2770 0 0 {name=lmh2ps lab=VDD}
C {devices/lab_pin.sym} 2380 2800 0 1 {name=lmh2pg lab=D2}
C {devices/lab_pin.sym} 2420 2830 0 0 {name=lmh2pd lab=D2}
C {devices/lab_pin.sym} 2420 2800 0 0 {name=lmh2pb lab=VDD}
T {MH2P: floor, pfet_01v8 diode 0.42/16 in strong inversion: with the PTAT reference
current its Vsg is about 1.44 V at ss, tt and ff alike (L 10: 1.33 V); keeps BOK
above the amplifier's least working supply at tt and ff (1.28 V at ff)} 2500 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 3300 0 0 {name=MH2T W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 3270 0 0 {name=lmh2td lab=D2}
C {devices/lab_pin.sym} 2380 3300 0 1 {name=lmh2tg lab=VN}
C {devices/lab_pin.sym} 2420 3330 0 0 {name=lmh2ts lab=VSS}
C {devices/lab_pin.sym} 2420 3300 0 0 {name=lmh2tb lab=VSS}
T {MH2T: an MN1 unit, 0.5 uA through MH2P} 2500 3270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 2800 0 0 {name=MH2M W=0.42 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 2770 0 0 {name=lmh2ms lab=VDD}
C {devices/lab_pin.sym} 3280 2800 0 1 {name=lmh2mg lab=D2}
C {devices/lab_pin.sym} 3320 2830 0 0 {name=lmh2md lab=K2}
C {devices/lab_pin.sym} 3320 2800 0 0 {name=lmh2mb lab=VDD}
T {MH2M: copies MH2P's current into K2} 3400 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 3000 0 0 {name=MH2R0 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 2970 0 0 {name=lmh2r0d lab=K2}
C {devices/lab_pin.sym} 3280 3000 0 1 {name=lmh2r0g lab=VN}
C {devices/lab_pin.sym} 3320 3030 0 0 {name=lmh2r0s lab=R2A}
C {devices/lab_pin.sym} 3320 3000 0 0 {name=lmh2r0b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 3150 0 0 {name=MH2R1 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 3120 0 0 {name=lmh2r1d lab=R2A}
C {devices/lab_pin.sym} 3280 3150 0 1 {name=lmh2r1g lab=VN}
C {devices/lab_pin.sym} 3320 3180 0 0 {name=lmh2r1s lab=R2B}
C {devices/lab_pin.sym} 3320 3150 0 0 {name=lmh2r1b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 3300 0 0 {name=MH2R2 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 3270 0 0 {name=lmh2r2d lab=R2B}
C {devices/lab_pin.sym} 3280 3300 0 1 {name=lmh2r2g lab=VN}
C {devices/lab_pin.sym} 3320 3330 0 0 {name=lmh2r2s lab=VSS}
C {devices/lab_pin.sym} 3320 3300 0 0 {name=lmh2r2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3300 0 0 {name=MH2H W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 3270 0 0 {name=lmh2hd lab=R2B}
C {devices/lab_pin.sym} 3580 3300 0 1 {name=lmh2hg lab=XB}
C {devices/lab_pin.sym} 3620 3330 0 0 {name=lmh2hs lab=VSS}
C {devices/lab_pin.sym} 3620 3300 0 0 {name=lmh2hb lab=VSS}
T {MH2R0-2, MH2H: reference and hysteresis as in H1 (120 to 135 mV at tt and ff)} 3700 2970 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3600 0 0 {name=MHAP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3570 0 0 {name=lmhap1s lab=VDD}
C {devices/lab_pin.sym} 80 3600 0 1 {name=lmhap1g lab=K1}
C {devices/lab_pin.sym} 120 3630 0 0 {name=lmhap1d lab=H}
C {devices/lab_pin.sym} 120 3600 0 0 {name=lmhap1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 3600 0 0 {name=MHAP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 3570 0 0 {name=lmhap2s lab=VDD}
C {devices/lab_pin.sym} 280 3600 0 1 {name=lmhap2g lab=K2}
C {devices/lab_pin.sym} 320 3630 0 0 {name=lmhap2d lab=H}
C {devices/lab_pin.sym} 320 3600 0 0 {name=lmhap2b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 3600 0 0 {name=MHAN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 3570 0 0 {name=lmhan1d lab=H}
C {devices/lab_pin.sym} 480 3600 0 1 {name=lmhan1g lab=K1}
C {devices/lab_pin.sym} 520 3630 0 0 {name=lmhan1s lab=HN}
C {devices/lab_pin.sym} 520 3600 0 0 {name=lmhan1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 3600 0 0 {name=MHAN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3570 0 0 {name=lmhan2d lab=HN}
C {devices/lab_pin.sym} 680 3600 0 1 {name=lmhan2g lab=K2}
C {devices/lab_pin.sym} 720 3630 0 0 {name=lmhan2s lab=VSS}
C {devices/lab_pin.sym} 720 3600 0 0 {name=lmhan2b lab=VSS}
T {MHA: NAND(K1, K2) -> H; its PMOS lvt 0.42/1 so that H rises while VDD falls through 1.0 to 1.4 V
at ss, -40 C (pfet_01v8 left H at 0.35 V there and BOK high through a 1 us dip); on in PD} 800 3570 0 0 0.15 0.15 {}

T {BOK: NOR5(S2, C1, C2, H, PD) -> X, its pull-up fed by a copy of the reference (MPX) and slowed by MCX} 2300 4040 0 0 0.45 0.45 {}
L 4 2260 4020 4700 4020 {}
L 4 2260 4020 2260 5000 {}
L 4 2260 5000 4700 5000 {}
L 4 4700 4020 4700 5000 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 4200 0 0 {name=MPX W=2 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 4170 0 0 {name=lmpxs lab=VDD}
C {devices/lab_pin.sym} 2380 4200 0 1 {name=lmpxg lab=VP}
C {devices/lab_pin.sym} 2420 4230 0 0 {name=lmpxd lab=XT}
C {devices/lab_pin.sym} 2420 4200 0 0 {name=lmpxb lab=VDD}
T {MPX: a quarter PMOS unit (~0.12 uA) feeding the NOR's pull-up: X rises only while
the reference runs, and slowly (MCX): BOK follows the detectors by a few hundred ns} 2500 4170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 4450 0 0 {name=MCX W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 4420 0 0 {name=lmcxd lab=VSS}
C {devices/lab_pin.sym} 2380 4450 0 1 {name=lmcxg lab=X}
C {devices/lab_pin.sym} 2420 4480 0 0 {name=lmcxs lab=VSS}
C {devices/lab_pin.sym} 2420 4450 0 0 {name=lmcxb lab=VSS}
T {MCX: ~0.13 pF on X (the delay of BOK's rise; the NOR's NMOS discharge it in ns)} 2500 4420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 4200 0 0 {name=MHP0 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 4170 0 0 {name=lmhp0s lab=XT}
C {devices/lab_pin.sym} 3280 4200 0 1 {name=lmhp0g lab=S2}
C {devices/lab_pin.sym} 3320 4230 0 0 {name=lmhp0d lab=MH_0}
C {devices/lab_pin.sym} 3320 4200 0 0 {name=lmhp0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 4330 0 0 {name=MHP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 4300 0 0 {name=lmhp1s lab=MH_0}
C {devices/lab_pin.sym} 3280 4330 0 1 {name=lmhp1g lab=C1}
C {devices/lab_pin.sym} 3320 4360 0 0 {name=lmhp1d lab=MH_1}
C {devices/lab_pin.sym} 3320 4330 0 0 {name=lmhp1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 4460 0 0 {name=MHP2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 4430 0 0 {name=lmhp2s lab=MH_1}
C {devices/lab_pin.sym} 3280 4460 0 1 {name=lmhp2g lab=C2}
C {devices/lab_pin.sym} 3320 4490 0 0 {name=lmhp2d lab=MH_2}
C {devices/lab_pin.sym} 3320 4460 0 0 {name=lmhp2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 4590 0 0 {name=MHP3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 4560 0 0 {name=lmhp3s lab=MH_2}
C {devices/lab_pin.sym} 3280 4590 0 1 {name=lmhp3g lab=H}
C {devices/lab_pin.sym} 3320 4620 0 0 {name=lmhp3d lab=MH_3}
C {devices/lab_pin.sym} 3320 4590 0 0 {name=lmhp3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3300 4720 0 0 {name=MHP4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 4690 0 0 {name=lmhp4s lab=MH_3}
C {devices/lab_pin.sym} 3280 4720 0 1 {name=lmhp4g lab=PD}
C {devices/lab_pin.sym} 3320 4750 0 0 {name=lmhp4d lab=X}
C {devices/lab_pin.sym} 3320 4720 0 0 {name=lmhp4b lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 4870 0 0 {name=MHN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 4840 0 0 {name=lmhn0d lab=X}
C {devices/lab_pin.sym} 3580 4870 0 1 {name=lmhn0g lab=S2}
C {devices/lab_pin.sym} 3620 4900 0 0 {name=lmhn0s lab=VSS}
C {devices/lab_pin.sym} 3620 4870 0 0 {name=lmhn0b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 4870 0 0 {name=MHN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 4840 0 0 {name=lmhn1d lab=X}
C {devices/lab_pin.sym} 3780 4870 0 1 {name=lmhn1g lab=C1}
C {devices/lab_pin.sym} 3820 4900 0 0 {name=lmhn1s lab=VSS}
C {devices/lab_pin.sym} 3820 4870 0 0 {name=lmhn1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 4870 0 0 {name=MHN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 4840 0 0 {name=lmhn2d lab=X}
C {devices/lab_pin.sym} 3980 4870 0 1 {name=lmhn2g lab=C2}
C {devices/lab_pin.sym} 4020 4900 0 0 {name=lmhn2s lab=VSS}
C {devices/lab_pin.sym} 4020 4870 0 0 {name=lmhn2b lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4200 4870 0 0 {name=MHN3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 4840 0 0 {name=lmhn3d lab=X}
C {devices/lab_pin.sym} 4180 4870 0 1 {name=lmhn3g lab=H}
C {devices/lab_pin.sym} 4220 4900 0 0 {name=lmhn3s lab=VSS}
C {devices/lab_pin.sym} 4220 4870 0 0 {name=lmhn3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 4870 0 0 {name=MHN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4420 4840 0 0 {name=lmhn4d lab=X}
C {devices/lab_pin.sym} 4380 4870 0 1 {name=lmhn4g lab=PD}
C {devices/lab_pin.sym} 4420 4900 0 0 {name=lmhn4s lab=VSS}
C {devices/lab_pin.sym} 4420 4870 0 0 {name=lmhn4b lab=VSS}
T {MHP0-4, MHN0-4: the NOR5, logic sizes; PMOS in series under MPX; MHN3 (gate H) lvt 0.42/0.5
so that a falling supply pulls X down at ss (zero Vds in PD)} 3400 4170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 4300 0 0 {name=MI3P W=0.42 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 4270 0 0 {name=lmi3ps lab=VDD}
C {devices/lab_pin.sym} 3780 4300 0 1 {name=lmi3pg lab=X}
C {devices/lab_pin.sym} 3820 4330 0 0 {name=lmi3pd lab=XB}
C {devices/lab_pin.sym} 3820 4300 0 0 {name=lmi3pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 4500 0 0 {name=MI3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 4470 0 0 {name=lmi3nd lab=XB}
C {devices/lab_pin.sym} 3780 4500 0 1 {name=lmi3ng lab=X}
C {devices/lab_pin.sym} 3820 4530 0 0 {name=lmi3ns lab=VSS}
C {devices/lab_pin.sym} 3820 4500 0 0 {name=lmi3nb lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4200 4300 0 0 {name=MOP W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 4270 0 0 {name=lmops lab=VDD}
C {devices/lab_pin.sym} 4180 4300 0 1 {name=lmopg lab=XB}
C {devices/lab_pin.sym} 4220 4330 0 0 {name=lmopd lab=BOK}
C {devices/lab_pin.sym} 4220 4300 0 0 {name=lmopb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 4500 0 0 {name=MON W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 4470 0 0 {name=lmond lab=BOK}
C {devices/lab_pin.sym} 4180 4500 0 1 {name=lmong lab=XB}
C {devices/lab_pin.sym} 4220 4530 0 0 {name=lmons lab=VSS}
C {devices/lab_pin.sym} 4220 4500 0 0 {name=lmonb lab=VSS}
T {MI3: X -> XB (also the hysteresis switches' gate), its PMOS lvt 0.42/1 for the same reason (on
in PD); MO: BOK output, drives one sky130_fd_sc_hd input} 3900 4400 0 0 0.15 0.15 {}

T {POWER-DOWN: every gate to its rail, no path from VDD to VSS} 0 4040 0 0 0.45 0.45 {}
L 4 -40 4020 2100 4020 {}
L 4 -40 4020 -40 5000 {}
L 4 -40 5000 2100 5000 {}
L 4 2100 4020 2100 5000 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4200 0 0 {name=MI0P W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4170 0 0 {name=lmi0ps lab=VDD}
C {devices/lab_pin.sym} 80 4200 0 1 {name=lmi0pg lab=PD}
C {devices/lab_pin.sym} 120 4230 0 0 {name=lmi0pd lab=PDB}
C {devices/lab_pin.sym} 120 4200 0 0 {name=lmi0pb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 4200 0 0 {name=MI0N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 4170 0 0 {name=lmi0nd lab=PDB}
C {devices/lab_pin.sym} 280 4200 0 1 {name=lmi0ng lab=PD}
C {devices/lab_pin.sym} 320 4230 0 0 {name=lmi0ns lab=VSS}
C {devices/lab_pin.sym} 320 4200 0 0 {name=lmi0nb lab=VSS}
T {MI0: PD -> PDB} 400 4170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4400 0 0 {name=MSP1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4370 0 0 {name=lmsp1s lab=VDD}
C {devices/lab_pin.sym} 80 4400 0 1 {name=lmsp1g lab=PDB}
C {devices/lab_pin.sym} 120 4430 0 0 {name=lmsp1d lab=VP}
C {devices/lab_pin.sym} 120 4400 0 0 {name=lmsp1b lab=VDD}
T {MSP1: VP to VDD (every PMOS source off)} 200 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4600 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4570 0 0 {name=lmsn1d lab=VN}
C {devices/lab_pin.sym} 80 4600 0 1 {name=lmsn1g lab=PD}
C {devices/lab_pin.sym} 120 4630 0 0 {name=lmsn1s lab=VSS}
C {devices/lab_pin.sym} 120 4600 0 0 {name=lmsn1b lab=VSS}
T {MSN1: VN to VSS} 200 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4800 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4770 0 0 {name=lmsn2d lab=VNB}
C {devices/lab_pin.sym} 80 4800 0 1 {name=lmsn2g lab=PD}
C {devices/lab_pin.sym} 120 4830 0 0 {name=lmsn2s lab=VSS}
C {devices/lab_pin.sym} 120 4800 0 0 {name=lmsn2b lab=VSS}
T {MSN2: VNB to VSS (IBP off)} 200 4770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4400 0 0 {name=MSP3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 4370 0 0 {name=lmsp3s lab=VDD}
C {devices/lab_pin.sym} 680 4400 0 1 {name=lmsp3g lab=PDB}
C {devices/lab_pin.sym} 720 4430 0 0 {name=lmsp3d lab=VA}
C {devices/lab_pin.sym} 720 4400 0 0 {name=lmsp3b lab=VDD}
T {MSP3: VA to VDD} 800 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4600 0 0 {name=MSP2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 4570 0 0 {name=lmsp2s lab=VDD}
C {devices/lab_pin.sym} 680 4600 0 1 {name=lmsp2g lab=PDB}
C {devices/lab_pin.sym} 720 4630 0 0 {name=lmsp2d lab=C1}
C {devices/lab_pin.sym} 720 4600 0 0 {name=lmsp2b lab=VDD}
T {MSP2: C1 high} 800 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 4800 0 0 {name=MSP4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 4770 0 0 {name=lmsp4s lab=VDD}
C {devices/lab_pin.sym} 680 4800 0 1 {name=lmsp4g lab=PDB}
C {devices/lab_pin.sym} 720 4830 0 0 {name=lmsp4d lab=C2}
C {devices/lab_pin.sym} 720 4800 0 0 {name=lmsp4b lab=VDD}
T {MSP4: C2 high} 800 4770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4400 0 0 {name=MH1U W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 4370 0 0 {name=lmh1us lab=VDD}
C {devices/lab_pin.sym} 1280 4400 0 1 {name=lmh1ug lab=PDB}
C {devices/lab_pin.sym} 1320 4430 0 0 {name=lmh1ud lab=D1}
C {devices/lab_pin.sym} 1320 4400 0 0 {name=lmh1ub lab=VDD}
T {MH1U: D1 to VDD} 1400 4370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 4600 0 0 {name=MH2U W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 4570 0 0 {name=lmh2us lab=VDD}
C {devices/lab_pin.sym} 1280 4600 0 1 {name=lmh2ug lab=PDB}
C {devices/lab_pin.sym} 1320 4630 0 0 {name=lmh2ud lab=D2}
C {devices/lab_pin.sym} 1320 4600 0 0 {name=lmh2ub lab=VDD}
T {MH2U: D2 to VDD} 1400 4570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 4800 0 0 {name=MH1D W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 4770 0 0 {name=lmh1dd lab=K1}
C {devices/lab_pin.sym} 1280 4800 0 1 {name=lmh1dg lab=PD}
C {devices/lab_pin.sym} 1320 4830 0 0 {name=lmh1ds lab=VSS}
C {devices/lab_pin.sym} 1320 4800 0 0 {name=lmh1db lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 4800 0 0 {name=MH2D W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 4770 0 0 {name=lmh2dd lab=K2}
C {devices/lab_pin.sym} 1680 4800 0 1 {name=lmh2dg lab=PD}
C {devices/lab_pin.sym} 1720 4830 0 0 {name=lmh2ds lab=VSS}
C {devices/lab_pin.sym} 1720 4800 0 0 {name=lmh2db lab=VSS}
T {MH1D, MH2D: K1, K2 low (H high, Q held low)} 1400 4870 0 0 0.15 0.15 {}

T {WIRE LOADS: estimates for the schematic (about 2 fF per 10 um of expected wire, at least 1 fF); they go when extraction replaces them} 0 5140 0 0 0.45 0.45 {}
L 4 -40 5120 4700 5120 {}
L 4 -40 5120 -40 6350 {}
L 4 -40 6350 4700 6350 {}
L 4 4700 5120 4700 6350 {}
C {devices/capa.sym} 100 5300 0 0 {name=CW_VP value=30f m=1}
C {devices/lab_pin.sym} 100 5270 0 0 {name=lcwVPp lab=VP}
C {devices/lab_pin.sym} 100 5330 0 0 {name=lcwVPm lab=VSS}
T {wire-load estimate, about 150 um: gates across core, outputs, start-up, BOK} 60 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 5300 0 0 {name=CW_VN value=40f m=1}
C {devices/lab_pin.sym} 400 5270 0 0 {name=lcwVNp lab=VN}
C {devices/lab_pin.sym} 400 5330 0 0 {name=lcwVNm lab=VSS}
T {wire-load estimate, about 200 um: gates across core, start-up, detectors, headroom} 360 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 700 5300 0 0 {name=CW_VS value=4f m=1}
C {devices/lab_pin.sym} 700 5270 0 0 {name=lcwVSp lab=VS}
C {devices/lab_pin.sym} 700 5330 0 0 {name=lcwVSm lab=VSS}
T {wire-load estimate, about 20 um} 660 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 5300 0 0 {name=CW_VNB value=12f m=1}
C {devices/lab_pin.sym} 1000 5270 0 0 {name=lcwVNBp lab=VNB}
C {devices/lab_pin.sym} 1000 5330 0 0 {name=lcwVNBm lab=VSS}
T {wire-load estimate, about 60 um} 960 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 1300 5300 0 0 {name=CW_VA value=6f m=1}
C {devices/lab_pin.sym} 1300 5270 0 0 {name=lcwVAp lab=VA}
C {devices/lab_pin.sym} 1300 5330 0 0 {name=lcwVAm lab=VSS}
T {wire-load estimate, about 30 um} 1260 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 5300 0 0 {name=CW_VSR value=2f m=1}
C {devices/lab_pin.sym} 1600 5270 0 0 {name=lcwVSRp lab=VSR}
C {devices/lab_pin.sym} 1600 5330 0 0 {name=lcwVSRm lab=VSS}
T {wire-load estimate, about 10 um} 1560 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 1900 5300 0 0 {name=CW_S value=6f m=1}
C {devices/lab_pin.sym} 1900 5270 0 0 {name=lcwSp lab=S}
C {devices/lab_pin.sym} 1900 5330 0 0 {name=lcwSm lab=VSS}
T {wire-load estimate, about 30 um} 1860 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 2200 5300 0 0 {name=CW_Q value=6f m=1}
C {devices/lab_pin.sym} 2200 5270 0 0 {name=lcwQp lab=Q}
C {devices/lab_pin.sym} 2200 5330 0 0 {name=lcwQm lab=VSS}
T {wire-load estimate, about 30 um} 2160 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 2500 5300 0 0 {name=CW_SU1 value=1f m=1}
C {devices/lab_pin.sym} 2500 5270 0 0 {name=lcwSU1p lab=SU1}
C {devices/lab_pin.sym} 2500 5330 0 0 {name=lcwSU1m lab=VSS}
T {wire-load estimate, local} 2460 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 2800 5300 0 0 {name=CW_SU2 value=1f m=1}
C {devices/lab_pin.sym} 2800 5270 0 0 {name=lcwSU2p lab=SU2}
C {devices/lab_pin.sym} 2800 5330 0 0 {name=lcwSU2m lab=VSS}
T {wire-load estimate, local} 2760 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 3100 5300 0 0 {name=CW_SN value=4f m=1}
C {devices/lab_pin.sym} 3100 5270 0 0 {name=lcwSNp lab=SN}
C {devices/lab_pin.sym} 3100 5330 0 0 {name=lcwSNm lab=VSS}
T {wire-load estimate, about 20 um} 3060 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 3400 5300 0 0 {name=CW_S2 value=8f m=1}
C {devices/lab_pin.sym} 3400 5270 0 0 {name=lcwS2p lab=S2}
C {devices/lab_pin.sym} 3400 5330 0 0 {name=lcwS2m lab=VSS}
T {wire-load estimate, about 40 um to the NOR} 3360 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 3700 5300 0 0 {name=CW_ST value=2f m=1}
C {devices/lab_pin.sym} 3700 5270 0 0 {name=lcwSTp lab=ST}
C {devices/lab_pin.sym} 3700 5330 0 0 {name=lcwSTm lab=VSS}
T {wire-load estimate, about 10 um} 3660 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 4000 5300 0 0 {name=CW_MG_0 value=1f m=1}
C {devices/lab_pin.sym} 4000 5270 0 0 {name=lcwMG_0p lab=MG_0}
C {devices/lab_pin.sym} 4000 5330 0 0 {name=lcwMG_0m lab=VSS}
T {wire-load estimate, local} 3960 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 4300 5300 0 0 {name=CW_C1 value=8f m=1}
C {devices/lab_pin.sym} 4300 5270 0 0 {name=lcwC1p lab=C1}
C {devices/lab_pin.sym} 4300 5330 0 0 {name=lcwC1m lab=VSS}
T {wire-load estimate, about 40 um to the NOR} 4260 5350 0 0 0.12 0.12 {}
C {devices/capa.sym} 100 5600 0 0 {name=CW_C2 value=8f m=1}
C {devices/lab_pin.sym} 100 5570 0 0 {name=lcwC2p lab=C2}
C {devices/lab_pin.sym} 100 5630 0 0 {name=lcwC2m lab=VSS}
T {wire-load estimate, about 40 um to the NOR} 60 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 5600 0 0 {name=CW_C1H value=1f m=1}
C {devices/lab_pin.sym} 400 5570 0 0 {name=lcwC1Hp lab=C1H}
C {devices/lab_pin.sym} 400 5630 0 0 {name=lcwC1Hm lab=VSS}
T {wire-load estimate, local} 360 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 700 5600 0 0 {name=CW_C2H value=1f m=1}
C {devices/lab_pin.sym} 700 5570 0 0 {name=lcwC2Hp lab=C2H}
C {devices/lab_pin.sym} 700 5630 0 0 {name=lcwC2Hm lab=VSS}
T {wire-load estimate, local} 660 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 5600 0 0 {name=CW_D1 value=2f m=1}
C {devices/lab_pin.sym} 1000 5570 0 0 {name=lcwD1p lab=D1}
C {devices/lab_pin.sym} 1000 5630 0 0 {name=lcwD1m lab=VSS}
T {wire-load estimate, about 10 um} 960 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 1300 5600 0 0 {name=CW_E1 value=1f m=1}
C {devices/lab_pin.sym} 1300 5570 0 0 {name=lcwE1p lab=E1}
C {devices/lab_pin.sym} 1300 5630 0 0 {name=lcwE1m lab=VSS}
T {wire-load estimate, local} 1260 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 5600 0 0 {name=CW_K1 value=4f m=1}
C {devices/lab_pin.sym} 1600 5570 0 0 {name=lcwK1p lab=K1}
C {devices/lab_pin.sym} 1600 5630 0 0 {name=lcwK1m lab=VSS}
T {wire-load estimate, about 20 um} 1560 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 1900 5600 0 0 {name=CW_R1A value=1f m=1}
C {devices/lab_pin.sym} 1900 5570 0 0 {name=lcwR1Ap lab=R1A}
C {devices/lab_pin.sym} 1900 5630 0 0 {name=lcwR1Am lab=VSS}
T {wire-load estimate, local} 1860 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 2200 5600 0 0 {name=CW_R1B value=1f m=1}
C {devices/lab_pin.sym} 2200 5570 0 0 {name=lcwR1Bp lab=R1B}
C {devices/lab_pin.sym} 2200 5630 0 0 {name=lcwR1Bm lab=VSS}
T {wire-load estimate, local} 2160 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 2500 5600 0 0 {name=CW_D2 value=2f m=1}
C {devices/lab_pin.sym} 2500 5570 0 0 {name=lcwD2p lab=D2}
C {devices/lab_pin.sym} 2500 5630 0 0 {name=lcwD2m lab=VSS}
T {wire-load estimate, about 10 um} 2460 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 2800 5600 0 0 {name=CW_K2 value=4f m=1}
C {devices/lab_pin.sym} 2800 5570 0 0 {name=lcwK2p lab=K2}
C {devices/lab_pin.sym} 2800 5630 0 0 {name=lcwK2m lab=VSS}
T {wire-load estimate, about 20 um} 2760 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 3100 5600 0 0 {name=CW_R2A value=1f m=1}
C {devices/lab_pin.sym} 3100 5570 0 0 {name=lcwR2Ap lab=R2A}
C {devices/lab_pin.sym} 3100 5630 0 0 {name=lcwR2Am lab=VSS}
T {wire-load estimate, local} 3060 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 3400 5600 0 0 {name=CW_R2B value=1f m=1}
C {devices/lab_pin.sym} 3400 5570 0 0 {name=lcwR2Bp lab=R2B}
C {devices/lab_pin.sym} 3400 5630 0 0 {name=lcwR2Bm lab=VSS}
T {wire-load estimate, local} 3360 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 3700 5600 0 0 {name=CW_H value=12f m=1}
C {devices/lab_pin.sym} 3700 5570 0 0 {name=lcwHp lab=H}
C {devices/lab_pin.sym} 3700 5630 0 0 {name=lcwHm lab=VSS}
T {wire-load estimate, about 60 um to the NOR and MQR} 3660 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 4000 5600 0 0 {name=CW_HN value=1f m=1}
C {devices/lab_pin.sym} 4000 5570 0 0 {name=lcwHNp lab=HN}
C {devices/lab_pin.sym} 4000 5630 0 0 {name=lcwHNm lab=VSS}
T {wire-load estimate, local} 3960 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 4300 5600 0 0 {name=CW_XT value=1f m=1}
C {devices/lab_pin.sym} 4300 5570 0 0 {name=lcwXTp lab=XT}
C {devices/lab_pin.sym} 4300 5630 0 0 {name=lcwXTm lab=VSS}
T {wire-load estimate, local} 4260 5650 0 0 0.12 0.12 {}
C {devices/capa.sym} 100 5900 0 0 {name=CW_MH_0 value=1f m=1}
C {devices/lab_pin.sym} 100 5870 0 0 {name=lcwMH_0p lab=MH_0}
C {devices/lab_pin.sym} 100 5930 0 0 {name=lcwMH_0m lab=VSS}
T {wire-load estimate, local} 60 5950 0 0 0.12 0.12 {}
C {devices/capa.sym} 400 5900 0 0 {name=CW_MH_1 value=1f m=1}
C {devices/lab_pin.sym} 400 5870 0 0 {name=lcwMH_1p lab=MH_1}
C {devices/lab_pin.sym} 400 5930 0 0 {name=lcwMH_1m lab=VSS}
T {wire-load estimate, local} 360 5950 0 0 0.12 0.12 {}
C {devices/capa.sym} 700 5900 0 0 {name=CW_MH_2 value=1f m=1}
C {devices/lab_pin.sym} 700 5870 0 0 {name=lcwMH_2p lab=MH_2}
C {devices/lab_pin.sym} 700 5930 0 0 {name=lcwMH_2m lab=VSS}
T {wire-load estimate, local} 660 5950 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 5900 0 0 {name=CW_MH_3 value=1f m=1}
C {devices/lab_pin.sym} 1000 5870 0 0 {name=lcwMH_3p lab=MH_3}
C {devices/lab_pin.sym} 1000 5930 0 0 {name=lcwMH_3m lab=VSS}
T {wire-load estimate, local} 960 5950 0 0 0.12 0.12 {}
C {devices/capa.sym} 1300 5900 0 0 {name=CW_X value=2f m=1}
C {devices/lab_pin.sym} 1300 5870 0 0 {name=lcwXp lab=X}
C {devices/lab_pin.sym} 1300 5930 0 0 {name=lcwXm lab=VSS}
T {wire-load estimate, about 10 um} 1260 5950 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 5900 0 0 {name=CW_XB value=12f m=1}
C {devices/lab_pin.sym} 1600 5870 0 0 {name=lcwXBp lab=XB}
C {devices/lab_pin.sym} 1600 5930 0 0 {name=lcwXBm lab=VSS}
T {wire-load estimate, about 60 um to the hysteresis switches} 1560 5950 0 0 0.12 0.12 {}
C {devices/capa.sym} 1900 5900 0 0 {name=CW_PDB value=30f m=1}
C {devices/lab_pin.sym} 1900 5870 0 0 {name=lcwPDBp lab=PDB}
C {devices/lab_pin.sym} 1900 5930 0 0 {name=lcwPDBm lab=VSS}
T {wire-load estimate, about 150 um to every power-down switch} 1860 5950 0 0 0.12 0.12 {}
C {devices/capa.sym} 100 6200 0 0 {name=CW_VR[28:0] value=1f m=1}
C {devices/lab_pin.sym} 100 6170 0 0 {name=lcwvrp lab=VR[28:0]}
C {devices/lab_pin.sym} 100 6230 0 0 {name=lcwvrm lab=VSS}
T {wire-load estimate, 1 fF a node of R (adjacent units)} 60 6250 0 0 0.12 0.12 {}
C {devices/capa.sym} 700 6200 0 0 {name=CW_VQ[28:0] value=1f m=1}
C {devices/lab_pin.sym} 700 6170 0 0 {name=lcwvqp lab=VQ[28:0]}
C {devices/lab_pin.sym} 700 6230 0 0 {name=lcwvqm lab=VSS}
T {wire-load estimate, 1 fF a node of RQ} 660 6250 0 0 0.12 0.12 {}
