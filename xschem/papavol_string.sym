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
L 4 -60 -200 60 -200 {}
L 4 -60 200 60 200 {}
L 4 -60 -200 -60 200 {}
L 4 60 -200 60 200 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=IN dir=inout sim_pinnumber=1}
L 4 0 -220 0 -200 {}
T {IN} -10 -195 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=OUT dir=inout sim_pinnumber=2}
L 4 0 200 0 220 {}
T {OUT} -15 180 0 0 0.2 0.2 {}
B 5 77.5 -162.5 82.5 -157.5 {name=T0 dir=inout sim_pinnumber=3}
L 4 60 -160 80 -160 {}
T {T0} 35 -168 0 0 0.2 0.2 {}
B 5 77.5 -122.5 82.5 -117.5 {name=T1 dir=inout sim_pinnumber=4}
L 4 60 -120 80 -120 {}
T {T1} 35 -128 0 0 0.2 0.2 {}
B 5 77.5 -82.5 82.5 -77.5 {name=T2 dir=inout sim_pinnumber=5}
L 4 60 -80 80 -80 {}
T {T2} 35 -88 0 0 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=T3 dir=inout sim_pinnumber=6}
L 4 60 -40 80 -40 {}
T {T3} 35 -48 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=T4 dir=inout sim_pinnumber=7}
L 4 60 0 80 0 {}
T {T4} 35 -8 0 0 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=T5 dir=inout sim_pinnumber=8}
L 4 60 40 80 40 {}
T {T5} 35 32 0 0 0.2 0.2 {}
B 5 77.5 77.5 82.5 82.5 {name=T6 dir=inout sim_pinnumber=9}
L 4 60 80 80 80 {}
T {T6} 35 72 0 0 0.2 0.2 {}
B 5 77.5 117.5 82.5 122.5 {name=T7 dir=inout sim_pinnumber=10}
L 4 60 120 80 120 {}
T {T7} 35 112 0 0 0.2 0.2 {}
B 5 77.5 157.5 82.5 162.5 {name=T8 dir=inout sim_pinnumber=11}
L 4 60 160 80 160 {}
T {T8} 35 152 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VSS dir=inout sim_pinnumber=12}
L 4 -80 0 -60 0 {}
T {VSS} -55 -5 0 0 0.2 0.2 {}
T {@name} -55 -230 0 0 0.2 0.2 {}
T {@symname} -55 205 0 0 0.2 0.2 {}
