Papavol bias supervision: the amplifier's least working supply (papavol_core, 0 dB, 1 kHz)
* Code 0000, MUTE, SHORT and PD low, source at VDD/2 common mode with 0.5 V DC differential plus a
* 1 V AC differential test, 10 kOhm || 20 pF between the outputs and 20 pF from each to VSS.
* VDD is stepped from 1.98 V down to 1.20 V in 20 mV steps; at each step the 1 kHz gain.
* amp_vmin_v: the highest step at which the 0 dB gain at 1 kHz is more than 0.01 dB from its value at
* VDD = 1.8 V (0 if none); amp_vmin_aol_v: the same for the amplifier's own 1 kHz gain (output over
* the difference of its inputs) more than 3 dB from its value at 1.8 V.
.include ../../spice/papavol_core.spice
.include ../harness.inc

vdd vdd 0 1.98
vss vss 0 0
vlo lo 0 0
bsp sp 0 v = v(vdd)/2 + 0.25
bsn sn 0 v = v(vdd)/2 - 0.25
vap sp spa dc 0 ac 0.5
van sn sna dc 0 ac 0.5 180
xsrc spa sna inp inn papavol_source
xdut inp inn outp outn vdd vss lo lo lo lo lo lo lo bok papavol_core
xload outp outn 0 papavol_load

.control
set num_threads=1
let nv = 40
let vv = vector(nv)
let g = vector(nv)
let a = vector(nv)
let k = 0
while k lt nv
  let vx = 1.98 - 0.02*k
  alter vdd dc = vx
  ac lin 1 1k 1k
  let const.vv[k] = vx
  let const.g[k] = db(v(outp) - v(outn))
  let const.a[k] = db((v(outp) - v(outn))/(v(xdut.vip) - v(xdut.vin)))
  let k = k + 1
end
setplot const
* index 9 is VDD = 1.8 V
let g18 = g[9]
let a18 = a[9]
let badg = abs(g - g18) gt 0.01
let bada = abs(a - a18) gt 3
let amp_vmin_v = vecmax(badg*vv)
let amp_vmin_aol_v = vecmax(bada*vv)
echo "amp_vmin_v = $&amp_vmin_v"
echo "amp_vmin_aol_v = $&amp_vmin_aol_v"
echo "amp_gain_1v8_db = $&g18"
echo "amp_aol_1v8_db = $&a18"
.endc
.end
