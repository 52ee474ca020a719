* papavol_amp: SHORT switch resistance over common mode (PD = 1 and SHORT = 1 as in power-down, and
* also PD = 0), 10 uA forced between OUTP and OUTN at a common mode swept 0..VDD; prints the largest.
.param vc=0.9 pdv=1
VDD VDD 0 {vdd}
VPD PD 0 {pdv*vdd}
VSH SHORT 0 {vdd}
Ibn VDD IBN 0
Ibp IBP 0 0
VIP VIP 0 {vdd/2}
VIN VIN 0 {vdd/2}
* hold OUTN at vc, push 10 uA into OUTP
VON OUTN 0 {vc}
IT 0 OUTP 10u
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD 0 papavol_amp
.control
set num_threads=1
let vddv = @VDD[dc]
let rmax = 0
let k = 0
while k <= 20
  let vcv = k*vddv/20
  alterparam vc = $&vcv
  reset
  op
  let r = (v(outp)-v(outn))/10u
  if r > rmax
    let rmax = r
  end
  let k = k + 1
end
let rk = rmax/1000
echo "short_rmax_kohm = $&rk"
.endc
.end
