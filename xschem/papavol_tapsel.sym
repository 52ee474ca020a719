v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -360 80 -360 {}
L 4 -80 360 80 360 {}
L 4 -80 -360 -80 360 {}
L 4 80 -360 80 360 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=T0 dir=inout sim_pinnumber=1}
L 4 -100 -340 -80 -340 {}
T {T0} -75 -348 0 0 0.2 0.2 {}
B 5 -102.5 -302.5 -97.5 -297.5 {name=T1 dir=inout sim_pinnumber=2}
L 4 -100 -300 -80 -300 {}
T {T1} -75 -308 0 0 0.2 0.2 {}
B 5 -102.5 -262.5 -97.5 -257.5 {name=T2 dir=inout sim_pinnumber=3}
L 4 -100 -260 -80 -260 {}
T {T2} -75 -268 0 0 0.2 0.2 {}
B 5 -102.5 -222.5 -97.5 -217.5 {name=T3 dir=inout sim_pinnumber=4}
L 4 -100 -220 -80 -220 {}
T {T3} -75 -228 0 0 0.2 0.2 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=T4 dir=inout sim_pinnumber=5}
L 4 -100 -180 -80 -180 {}
T {T4} -75 -188 0 0 0.2 0.2 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=T5 dir=inout sim_pinnumber=6}
L 4 -100 -140 -80 -140 {}
T {T5} -75 -148 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=T6 dir=inout sim_pinnumber=7}
L 4 -100 -100 -80 -100 {}
T {T6} -75 -108 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=T7 dir=inout sim_pinnumber=8}
L 4 -100 -60 -80 -60 {}
T {T7} -75 -68 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T8 dir=inout sim_pinnumber=9}
L 4 -100 -20 -80 -20 {}
T {T8} -75 -28 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUT dir=inout sim_pinnumber=10}
L 4 -100 20 -80 20 {}
T {OUT} -75 12 0 0 0.2 0.2 {}
B 5 97.5 -342.5 102.5 -337.5 {name=SEL0 dir=in sim_pinnumber=11}
L 4 80 -340 100 -340 {}
T {SEL0} 75 -348 0 1 0.2 0.2 {}
B 5 97.5 -302.5 102.5 -297.5 {name=SEL1 dir=in sim_pinnumber=12}
L 4 80 -300 100 -300 {}
T {SEL1} 75 -308 0 1 0.2 0.2 {}
B 5 97.5 -262.5 102.5 -257.5 {name=SEL2 dir=in sim_pinnumber=13}
L 4 80 -260 100 -260 {}
T {SEL2} 75 -268 0 1 0.2 0.2 {}
B 5 97.5 -222.5 102.5 -217.5 {name=SEL3 dir=in sim_pinnumber=14}
L 4 80 -220 100 -220 {}
T {SEL3} 75 -228 0 1 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=SEL4 dir=in sim_pinnumber=15}
L 4 80 -180 100 -180 {}
T {SEL4} 75 -188 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=SEL5 dir=in sim_pinnumber=16}
L 4 80 -140 100 -140 {}
T {SEL5} 75 -148 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=SEL6 dir=in sim_pinnumber=17}
L 4 80 -100 100 -100 {}
T {SEL6} 75 -108 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SEL7 dir=in sim_pinnumber=18}
L 4 80 -60 100 -60 {}
T {SEL7} 75 -68 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=SEL8 dir=in sim_pinnumber=19}
L 4 80 -20 100 -20 {}
T {SEL8} 75 -28 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=SEL9 dir=in sim_pinnumber=20}
L 4 80 20 100 20 {}
T {SEL9} 75 12 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=VX dir=inout sim_pinnumber=21}
L 4 80 120 100 120 {}
T {VX} 75 112 0 1 0.2 0.2 {}
B 5 -2.5 -382.5 2.5 -377.5 {name=VDD dir=inout sim_pinnumber=22}
L 4 0 -380 0 -360 {}
T {VDD} -15 -355 0 0 0.2 0.2 {}
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout sim_pinnumber=23}
L 4 0 360 0 380 {}
T {VSS} -15 340 0 0 0.2 0.2 {}
T {@name} -75 -390 0 0 0.2 0.2 {}
T {@symname} -75 365 0 0 0.2 0.2 {}
