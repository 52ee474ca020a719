papavol_tapsel on-resistance against VX
* Ten copies, copy j with SELj high; VX 1 mV below the taps; the taps swept 0..VDD.
.csparam vddc={vdd}
vdd vdd 0 {vdd}
va a 0 {vdd/2}
vd0 a vx0 dc 1m
x0 a a a a a a a a a a vdd 0 0 0 0 0 0 0 0 0 vx0 vdd 0 papavol_tapsel
vd1 a vx1 dc 1m
x1 a a a a a a a a a a 0 vdd 0 0 0 0 0 0 0 0 vx1 vdd 0 papavol_tapsel
vd2 a vx2 dc 1m
x2 a a a a a a a a a a 0 0 vdd 0 0 0 0 0 0 0 vx2 vdd 0 papavol_tapsel
vd3 a vx3 dc 1m
x3 a a a a a a a a a a 0 0 0 vdd 0 0 0 0 0 0 vx3 vdd 0 papavol_tapsel
vd4 a vx4 dc 1m
x4 a a a a a a a a a a 0 0 0 0 vdd 0 0 0 0 0 vx4 vdd 0 papavol_tapsel
vd5 a vx5 dc 1m
x5 a a a a a a a a a a 0 0 0 0 0 vdd 0 0 0 0 vx5 vdd 0 papavol_tapsel
vd6 a vx6 dc 1m
x6 a a a a a a a a a a 0 0 0 0 0 0 vdd 0 0 0 vx6 vdd 0 papavol_tapsel
vd7 a vx7 dc 1m
x7 a a a a a a a a a a 0 0 0 0 0 0 0 vdd 0 0 vx7 vdd 0 papavol_tapsel
vd8 a vx8 dc 1m
x8 a a a a a a a a a a 0 0 0 0 0 0 0 0 vdd 0 vx8 vdd 0 papavol_tapsel
vd9 a vx9 dc 1m
x9 a a a a a a a a a a 0 0 0 0 0 0 0 0 0 vdd vx9 vdd 0 papavol_tapsel

.control
set num_threads=1
* linear solver KLU
option klu
let st = vddc/20
dc va 0 $&vddc $&st
let rsw_max = 0
let j = 0
while j < 10
  let r = 1m/(-i(vd$&j))/1000
  let rj = vecmax(r[5,15])
  let rmid = r[10]
  echo "rsw_kohm_sw$&j = $&rj"
  echo "rsw_mid_kohm_sw$&j = $&rmid"
  if rj > rsw_max
    let rsw_max = rj
  end
  let j = j + 1
end
let r9 = 1m/(-i(vd9))/1000
echo "VX sweep (V) and on-resistance of the OUT switch (kOhm):"
print r9
echo "rsw_max_kohm = $&rsw_max"
* the same on a fine grid (VDD/400) over VDD/4..3VDD/4, to catch the peak between the VDD/20 points
let lo = vddc/4
let hi = 3*vddc/4
let stf = vddc/400
dc va $&lo $&hi $&stf
let rf_max = 0
let j = 0
while j < 10
  let r = 1m/(-i(vd$&j))/1000
  let rj = vecmax(r)
  if rj > rf_max
    let rf_max = rj
  end
  let j = j + 1
end
echo "rsw_max_fine_kohm = $&rf_max"
.endc
.end
