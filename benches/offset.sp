Papavol offset: untrimmed differential output offset at 0 dB (papavol_core)
* Specification, offset: code 0000, both inputs at 0.9 V, no load current; |V(OUTP) - V(OUTN)| at the
* operating point, in mV. No load is connected, so no load current flows. The source drives INP and INN
* through 100 Ohm per side.
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 0.9
xsrc src src inp inn papavol_source
vpd pd 0 0
vshort short 0 0
vmute mute 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xdut inp inn outp outn vdd vss pd c3 c2 c1 c0 mute short bok papavol_core

.control
set num_threads=1
* linear solver Sparse 1.3: under KLU ss sample 6 lost its operating point (design notes, fifth round)
op
let vos_out_mv = 1000*abs(v(outp) - v(outn))
let ocm_mv = 1000*(v(outp) + v(outn))/2
echo "vos_out_mv = $&vos_out_mv"
echo "out_cm_mv = $&ocm_mv"
.endc
.end
