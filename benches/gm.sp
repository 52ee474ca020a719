Papavol gm: input-stage gm against input common mode, from terminal quantities (papavol_amp)
* Specification, gm flatness: the amplifier cell alone with ideal 4 uA bias currents, input common mode
* stepped from 0.2 V to VDD - 0.2 V in 50 mV steps. Only the cell's terminals are used, so
* the same deck runs on the extracted core. A DC loop through a 1e-9 Hz low-pass holds the outputs in
* their linear range; at 100 kHz the loop is open and the amplifier integrates the input stage's
* current on its compensation capacitors: gm = 2 pi f |(OUTP - OUTN)/(VIP - VIN)| Cc, with Cc the two
* compensation capacitors of one side (measured on copies of them in this deck). Figures: gm_dev_pct,
* the largest |gm/gm(VDD/2) - 1| in %, and gm_mid_us, gm at VDD/2.
.param vcm=0.9
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
IBN VDD IBN 4u
IBP IBP 0 4u
VAC ACD 0 dc 0 ac 1
EFL FL 0 OUTP OUTN 1
RFL FL FL2 1G
CFL FL2 0 1
EIP VIP 0 vol='vcm + 0.5*v(ACD) - 0.5*v(FL2)'
EIN VIN 0 vol='vcm - 0.5*v(ACD) + 0.5*v(FL2)'
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD 0 papavol_amp
RL OUTP OUTN 10k
* copies of the compensation capacitors (CCT, CCB: 33 x 33 um each, as drawn), to read Cc at the corner
VCC CCA 0 dc 0 ac 1
XCC1 CCA 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1
XCC2 CCA 0 sky130_fd_pr__cap_mim_m3_1 W=33 L=33 MF=1
.control
set num_threads=1
* linear solver KLU
option klu
let f0 = 1e5
let vddv = @VDD[dc]
let npt = floor((vddv - 0.4)/0.05 + 1e-6) + 1
let gmv = vector(npt)
let cmv = vector(npt)
let k = 0
while k < npt
  let vc = 0.2 + k*0.05
  alterparam vcm = $&vc
  reset
  ac lin 1 100k 100k
  let const.gmv[k] = 2*pi*f0*abs(v(outp) - v(outn))*abs(i(vcc))/(2*pi*f0)
  let const.cmv[k] = vc
  let k = k + 1
end
let vhalf = vddv/2
alterparam vcm = $&vhalf
reset
ac lin 1 100k 100k
let gm0 = 2*pi*f0*abs(v(outp) - v(outn))*abs(i(vcc))/(2*pi*f0)
let cc_pf = 1e12*abs(i(vcc))/(2*pi*f0)
let k = 0
while k < npt
  let r = const.gmv[k]/gm0
  let c_ = const.cmv[k]
  let g_ = const.gmv[k]*1e6
  echo "vcm=$&c_ gm_uS=$&g_ ratio=$&r"
  let k = k + 1
end
let gm_dev_pct = 100*vecmax(abs(const.gmv/gm0 - 1))
let gm_mid_us = gm0*1e6
echo "cc_pf = $&cc_pf"
echo "gm_mid_us = $&gm_mid_us"
echo "gm_dev_pct = $&gm_dev_pct"
.endc
.end
