Papavol noise: differential output noise at 0 dB, 20 Hz to 20 kHz (papavol_core)
* Specification, noise: code 0000, ideal noiseless sources, load as for THD (10 kOhm || 20 pF between
* the outputs); .noise of V(OUTP, OUTN) integrated from 20 Hz to 20 kHz, in uVrms. The sources are
* ideal voltage sources, which make no noise; the strings, the amplifier and the load do. The source
* drives INP and INN through 100 Ohm per side (rsp, rsn), noiseless: source noise is excluded.
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vinp srcp 0 dc {vdd/2} ac 1
vinn srcn 0 dc {vdd/2}
rsp srcp inp 100 noisy=0
rsn srcn inn 100 noisy=0
xload outp outn papavol_spec_load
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
noise v(outp, outn) vinp dec 50 20 20k
setplot noise2
let noise_uvrms = 1e6*onoise_total
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
