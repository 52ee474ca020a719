* papavol_amp: input-stage gm against input common mode (cell alone), gm_dev_pct, pair currents at VDD/2.
* Run: benches/cell/amp_run.sh amp_gm tt|ss|ff (the project's runner supplies models, corner and netlists).
* VIP = VCM + x/2, VIN = VCM - x/2 with x = -(OUTP - OUTN): unity differential DC feedback holds the
* outputs in their linear range so that the pairs see their real drain voltages. gm = sum of the
* small-signal gm of the four pair devices (both pairs) at the operating point, each reduced by its
* source degeneration resistor Rs (body tied to the device source, so no gmb): gm/(1+gm*Rs), with Rs
* taken from the mid-supply operating point as V(source)-V(tail) over Id (the resistor is linear).
.param vcm=0.9 rs=0
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
Ibn VDD IBN 4u
Ibp IBP VSS 4u
VSSS VSS 0 0
EIP VIP 0 vol='vcm - 0.5*(v(OUTP)-v(OUTN))'
EIN VIN 0 vol='vcm + 0.5*(v(OUTP)-v(OUTN))'
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS papavol_amp
RL OUTP OUTN 10k
.control
set num_threads=1
let vddv = @VDD[dc]
let npt = floor((vddv - 0.4)/0.05 + 1e-6) + 1
let gn1v = vector(npt)
let gn2v = vector(npt)
let gp1v = vector(npt)
let gp2v = vector(npt)
let cmv = vector(npt)
let inv = vector(npt)
let ipv = vector(npt)
let k = 0
while k < npt
  let vc = 0.2 + k*0.05
  alterparam vcm = $&vc
  reset
  op
  let g1 = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let g2 = @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let g3 = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let g4 = @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gn1v[k] = g1
  let gn2v[k] = g2
  let gp1v[k] = g3
  let gp2v[k] = g4
  let cmv[k] = vc
  let inv[k] = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
  let ipv[k] = (@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
  let k = k + 1
end
* reference at VDD/2 (also gives the degeneration resistance: Rs = V(S)-V(T) over Id, linear resistor)
let vhalf = vddv/2
alterparam vcm = $&vhalf
reset
op
let gm0 = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let in_mid = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let ip_mid = (@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
let ivdd_mid = -i(VDD)
let rsn = (v(xdut.sn1) - v(xdut.tn))/@m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let rsp = (v(xdut.tp) - v(xdut.sp1))/@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let gm0 = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]/(1+@m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]*rsn) + @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]/(1+@m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]*rsn) + @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]/(1+@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]*rsp) + @m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]/(1+@m.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]*rsp)
let gmv = gn1v/(1+gn1v*rsn) + gn2v/(1+gn2v*rsn) + gp1v/(1+gp1v*rsp) + gp2v/(1+gp2v*rsp)
let rsnk = rsn/1000
let rspk = rsp/1000
echo "rdeg_n_kohm = $&rsnk"
echo "rdeg_p_kohm = $&rspk"
let k = 0
while k < npt
  let r = gmv[k]/gm0
  let c_ = cmv[k]
  let g_ = gmv[k]*1e6
  let n_ = inv[k]*1e6
  let p_ = ipv[k]*1e6
  echo "vcm=$&c_ gm_uS=$&g_ ratio=$&r in_uA=$&n_ ip_uA=$&p_"
  let k = k + 1
end
let dev = 100*vecmax(abs(gmv/gm0 - 1))
let gm0u = gm0*1e6
let inu = in_mid*1e6
let ipu = ip_mid*1e6
let ivu = ivdd_mid*1e6
echo "gm_mid_uS = $&gm0u"
echo "gm_dev_pct = $&dev"
echo "npair_ua_mid = $&inu"
echo "ppair_ua_mid = $&ipu"
echo "ivdd_mid_ua = $&ivu"
.endc
.end
