* papavol_string characterisation: total R, tap ratios, ideal gains and step error,
* capacitance to VSS (.ac), thermal noise of the string (.noise).
* (The combined .lib sections tt/ss/ff all keep res_nom/cap_nom, so the R and C corners are set here.)
* Run: python3 scripts/bench.py benches/cell/string_dc.sp --corner tt|ss|ff (the runner supplies models, corner and netlists).
.csparam tempc={temp_c}

* DUT 1: 1 V across the string (IN = 1, OUT = 0): R and tap ratios; noise at T0 with both ends at AC ground
vin  in  0 dc 1 ac 0
vout out 0 dc 0
x1 in out t0 t1 t2 t3 t4 t5 t6 t7 t8 0 papavol_string
* DUT 2: both ends tied and driven by an AC source: capacitance of the string to VSS
vc  c 0 dc 0.9 ac 1
x2 c c c0 c1 c2 c3 c4 c5 c6 c7 c8 0 papavol_string

.control
set num_threads=1
op
let rtot = 1/(-i(vin))
let rtot_kohm = rtot/1000
echo "string_rtot_kohm = $&rtot_kohm"
let runit = rtot/668
echo "string_runit_ohm = $&runit"
let nk = vector(9)
let nk[0]=334
let nk[1]=277
let nk[2]=223
let nk[3]=175
let nk[4]=134
let nk[5]=101
let nk[6]=75
let nk[7]=55
let nk[8]=40
let v = vector(9)
let v[0]=v(t0)
let v[1]=v(t1)
let v[2]=v(t2)
let v[3]=v(t3)
let v[4]=v(t4)
let v[5]=v(t5)
let v[6]=v(t6)
let v[7]=v(t7)
let v[8]=v(t8)
let g = vector(9)
let rerr_max = 0
let k = 0
while k < 9
  let rat = v[k]
  let ideal = nk[k]/668
  let rerr = abs(rat - ideal)
  if rerr > rerr_max
    let rerr_max = rerr
  end
  let g[k] = 20*log10(rat/(1-rat))
  let gk = g[k]
  echo "string_ratio_t$&k = $&rat"
  echo "string_gain_db_t$&k = $&gk"
  let k = k + 1
end
echo "string_ratio_err_max = $&rerr_max"
let serr = 0
let k = 0
while k < 8
  let e = abs(g[k] - g[k+1] - 3)
  if e > serr
    let serr = e
  end
  let k = k + 1
end
echo "string_step_err_db = $&serr"

* capacitance to VSS from the admittance at 1 kHz
ac lin 1 1k 1k
let cstr = imag(-i(vc))/(2*pi*1000)
let cstr_pf = cstr*1e12
echo "string_ctot_pf = $&cstr_pf"

* noise at T0 (IN and OUT at AC ground): expect sqrt(4kT*Rth), Rth = R(334)||R(334) = rtot/4
noise v(t0) vin lin 1 1k 1k
setplot noise1
let vn = onoise_spectrum
let vn_nv = vn*1e9
echo "string_noise_t0_nv = $&vn_nv"
let tk = 273.15 + tempc
let vth = sqrt(4*1.380649e-23*tk*op1.rtot/4)*1e9
echo "string_noise_t0_4ktr_nv = $&vth"
let nratio = vn_nv/vth
echo "string_noise_ratio = $&nratio"
.endc
.end
