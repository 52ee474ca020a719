v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
T {@symname} -60 -150 0 0 0.3 0.3 {}
T {@name} 130 -150 0 0 0.2 0.2 {}
B 5 -142.5 -112.5 -137.5 -107.5 {name=VIP dir=in}
L 4 -140 -110 -120 -110 {}
T {VIP} -115 -116 0 0 0.2 0.2 {}
B 5 -142.5 -88.5 -137.5 -83.5 {name=VIN dir=in}
L 4 -140 -86 -120 -86 {}
T {VIN} -115 -92 0 0 0.2 0.2 {}
B 5 137.5 -64.5 142.5 -59.5 {name=OUTP dir=out}
L 4 140 -62 120 -62 {}
T {OUTP} 115 -68 0 1 0.2 0.2 {}
B 5 137.5 -40.5 142.5 -35.5 {name=OUTN dir=out}
L 4 140 -38 120 -38 {}
T {OUTN} 115 -44 0 1 0.2 0.2 {}
B 5 -142.5 -16.5 -137.5 -11.5 {name=IBN dir=in}
L 4 -140 -14 -120 -14 {}
T {IBN} -115 -20 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=IBP dir=in}
L 4 -140 10 -120 10 {}
T {IBP} -115 4 0 0 0.2 0.2 {}
B 5 -142.5 31.5 -137.5 36.5 {name=PD dir=in}
L 4 -140 34 -120 34 {}
T {PD} -115 28 0 0 0.2 0.2 {}
B 5 -142.5 55.5 -137.5 60.5 {name=SHORT dir=in}
L 4 -140 58 -120 58 {}
T {SHORT} -115 52 0 0 0.2 0.2 {}
B 5 137.5 79.5 142.5 84.5 {name=VDD dir=inout}
L 4 140 82 120 82 {}
T {VDD} 115 76 0 1 0.2 0.2 {}
B 5 137.5 103.5 142.5 108.5 {name=VSS dir=inout}
L 4 140 106 120 106 {}
T {VSS} 115 100 0 1 0.2 0.2 {}
