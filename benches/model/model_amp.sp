Papavol model: papavol_amp with papavol_bias, open loop, loaded as in the closed loop (papavol_amp, papavol_bias, papavol_string)
* A DC loop through a 1e-9 Hz low-pass holds the outputs at zero differential; above it the loop is
* open. 1 V AC at VIP alone (VIN held): A = V(OUTP, OUTN) per volt of VIP - VIN. Load of the gains
* bench (10 kOhm || 20 pF between the outputs, 20 pF from each to VSS) and each side's string from
* its output to the source at VDD/2, taps open (at a loop break the tap sees only the amplifier's input).
* Operating point: input-referred offset. .noise: input-referred density of the amplifier.
.include ../harness.inc
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vsh short 0 0
xbias pd ibn ibp bok vdd vss papavol_bias
xamp vip vin outp outn ibn ibp pd short vdd vss papavol_amp
efl fl 0 outp outn 1
rfl fl flf 1g
cfl flf 0 1
eip vipd 0 vol='v(vdd)/2 - 0.5*v(flf)'
ein vin 0 vol='v(vdd)/2 + 0.5*v(flf)'
vac vip vipd dc 0 ac 1
xload outp outn 0 papavol_load
vsrc src 0 dc {vdd/2}
xsp src outn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 vss papavol_string
xsn src outp tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 vss papavol_string

.control
set num_threads=1
set numdgt=10
op
let vos_in_uv = -1e6*(v(vip) - v(vin))
let out_cm_mv = 1000*(v(outp) + v(outn))/2
print vos_in_uv out_cm_mv
set wr_singlescale
ac dec 20 1 100meg
let ar = real(v(outp) - v(outn))
let ai = imag(v(outp) - v(outn))
wrdata amp_ac.txt ar ai
noise v(outp, outn) vac dec 20 10 100k
setplot noise1
wrdata amp_noise.txt inoise_spectrum
echo "amp_done = 1"
.endc
.end
