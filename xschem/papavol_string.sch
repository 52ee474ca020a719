v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {papavol_string: 400 kOhm resistor string, IN to OUT, with the nine gain taps} -400 -420 0 0 0.4 0.4 {}
T {668 unit res_high_po, IN (node 668) to OUT (node 0); R1[667:0] is a vector instance that
xschem expands into 668 separate instances R1[667] ... R1[0] (own mismatch draw each, no m/mult).
Unit j runs from node j (M) to node j+1 (P). Taps: T_k = node n_k, n = 334 277 223 175 134 101 75 55 40.} -400 -370 0 0 0.25 0.25 {}
T {Unit W/L = 2.85/4.0 um: W = 2.85 from the step-error budget (head mismatch 6.3%/sqrt(W));
L = 4.0 gives 598.8 Ohm per unit with the contact head at tt (simulated at tt in the first cut),
668 x 598.8 = 400.0 kOhm. Bodies on VSS.} -400 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1[667:0]
W=2.85
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 1 0 {name=lp1 sig_type=std_logic lab=IN,n[667:335],T0,n[333:278],T1,n[276:224],T2,n[222:176],T3,n[174:135],T4,n[133:102],T5,n[100:76],T6,n[74:56],T7,n[54:41],T8,n[39:1]}
C {devices/lab_pin.sym} 0 30 3 0 {name=lp2 sig_type=std_logic lab=n[667:335],T0,n[333:278],T1,n[276:224],T2,n[222:176],T3,n[174:135],T4,n[133:102],T5,n[100:76],T6,n[74:56],T7,n[54:41],T8,n[39:1],OUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=lp3 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} 300 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 300 -170 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 300 -140 0 0 {name=p3 lab=T0}
C {devices/iopin.sym} 300 -110 0 0 {name=p4 lab=T1}
C {devices/iopin.sym} 300 -80 0 0 {name=p5 lab=T2}
C {devices/iopin.sym} 300 -50 0 0 {name=p6 lab=T3}
C {devices/iopin.sym} 300 -20 0 0 {name=p7 lab=T4}
C {devices/iopin.sym} 300 10 0 0 {name=p8 lab=T5}
C {devices/iopin.sym} 300 40 0 0 {name=p9 lab=T6}
C {devices/iopin.sym} 300 70 0 0 {name=p10 lab=T7}
C {devices/iopin.sym} 300 100 0 0 {name=p11 lab=T8}
C {devices/iopin.sym} 300 130 0 0 {name=p12 lab=VSS}
T {Wire-load estimates (schematic only): each tap's wire to its tap selector, about 60 um of metal1/2.} 400 -420 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 -300 0 0 {name=CW[8:0]
m=1
value=12f

}
C {devices/lab_pin.sym} 500 -330 0 0 {name=lw1 sig_type=std_logic lab=T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {devices/lab_pin.sym} 500 -270 0 0 {name=lw2 sig_type=std_logic lab=VSS}
