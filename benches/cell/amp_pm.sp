* papavol_amp: differential loop gain and phase margin in the closed loop (ideal strings, harness of
* benches/cell/amp_harness.sp), by Middlebrook's two-injection method at the input-pair gates.
* Run with benches/cell/amp_run.sh amp_pm CORNER: it writes build/netlist/papavol_amp_brk.spice, the
* same netlist with the pair gates on extra ports VIPG/VING (string tap + Cf on the VIP/VIN side), so
* that the break cuts every feedback path. Injection between VIP (y, return) and VIPG (x, forward):
* run 1 a series voltage (+ at VIP side, - at VIN side), run 2 a shunt current; T = (Tv*Ti-1)/(Tv+Ti+2).
* Load 10k || 20 pF differential plus CL from each output to VSS. Params: n (334 0 dB, 40 -24 dB,
* 0 mute), rsw (switch resistance), kb (bias scale). Source common mode VDD/2.
.include amp_harness.sp
.param n=334 rsw=5k kb=1 cl=20p vs={vdd/2}
.include amp_pm_case.inc
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
VINP INP 0 {vs}
VINN INN 0 {vs}
Ibn VDD IBN {4u*kb}
Ibp IBP 0 {4u*kb}
XSP INP OUTN VIP 0 amp_string n={n} rsw={rsw}
XSN INN OUTP VIN 0 amp_string n={n} rsw={rsw}
* injection points: Y (string side) -> VMY -> node -> VINJ -> VMX -> X (amp side)
VMYP VIP JP 0
VIJP JP KP 0 ac {vp}
VMXP KP VIPG 0
IIJP 0 JP 0 ac {ip}
VMYN VIN JN 0
VIJN JN KN 0 ac {-vp}
VMXN KN VING 0
IIJN 0 JN 0 ac {-ip}
.param vp=1 ip=0
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD 0 VIPG VING papavol_amp_brk
RL OUTP OUTN 10k
CLD OUTP OUTN 20p
CLP OUTP 0 {cl}
CLN OUTN 0 {cl}
.control
set num_threads=1
op
let voutcm = (v(outp)+v(outn))/2
echo "vout_cm = $&voutcm"
ac dec 40 10 100meg
* voltage injection: Tv = -v(y)/v(x); y = JP side (string), x = KP side (amp)
let tv = -(v(jp)-v(jn))/(v(kp)-v(kn))
alterparam vp=0
alterparam ip=1
reset
ac dec 40 10 100meg
* current injection into node J (=K): ix into the amp side, iy into the string side
let ix = i(vmxp) - i(vmxn)
let iy = -(i(vmyp) - i(vmyn))
let ti = -iy/ix
let tvv = ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let tphu = 180/pi*unwrap(cph(t))
meas ac fc when tdb=0 fall=last
meas ac phc find tphu at=fc
let pm = 180 + phc
let fcm = fc/1e6
echo "loop_fc_mhz = $&fcm"
echo "phase_margin_deg = $&pm"
meas ac t3k find tdb at=3k
echo "loopgain_3k_db = $&t3k"
meas ac t10 find tdb at=10
echo "loopgain_10hz_db = $&t10"
* gain margin: |T| where the unwrapped phase crosses -180
meas ac f180 when tphu=-180
if f180 > 0
  meas ac gm180 find tdb at=f180
  let gmar = -gm180
  echo "gain_margin_db = $&gmar"
end
.endc
.end
