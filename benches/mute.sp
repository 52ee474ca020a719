Papavol mute: attenuation of every mute code at 1 kHz and at DC (papavol_core)
* Codes 1001..1111 on CODE with the MUTE pin low (the decoder mutes them all), then the MUTE pin high
* with code 0000. Source: 1 V differential at VDD/2 common mode, 100 Ohm per side; load 10 kOhm || 20 pF
* between the outputs and 20 pF from each to VSS. Attenuation = -20 log10 |Vout,d / Vin,d|.
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vd d 0 dc 0 ac 1
esp sp cm d 0 0.5
esn sn cm d 0 -0.5
xsrc sp sn inp inn papavol_source
xload outp outn 0 papavol_load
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
* linear solver KLU
option klu
let vh = @vdd[dc]
* 1001..1111, then 0000 with MUTE high
compose b3 values 1 1 1 1 1 1 1 0
compose b2 values 0 0 0 1 1 1 1 0
compose b1 values 0 1 1 0 0 1 1 0
compose b0 values 1 0 1 0 1 0 1 0
compose mu values 0 0 0 0 0 0 0 1
let a1k = vector(8)
let adc = vector(8)
let k = 0
while k < 8
  alter vc3 dc = vh*const.b3[k]
  alter vc2 dc = vh*const.b2[k]
  alter vc1 dc = vh*const.b1[k]
  alter vc0 dc = vh*const.b0[k]
  alter vmute dc = vh*const.mu[k]
  ac lin 1 1k 1k
  let const.a1k[k] = -db(v(outp) - v(outn))
  tf v(outp,outn) vd
  let const.adc[k] = -db(abs(transfer_function))
  let a = const.a1k[k]
  let b = const.adc[k]
  echo "mute_1k_db_$&k = $&a"
  echo "mute_dc_db_$&k = $&b"
  let k = k + 1
end
let atten_1k_min_db = vecmin(const.a1k)
let atten_dc_min_db = vecmin(const.adc)
echo "atten_1k_min_db = $&atten_1k_min_db"
echo "atten_dc_min_db = $&atten_dc_min_db"
.endc
.end
