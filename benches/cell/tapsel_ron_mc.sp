* papavol_tapsel on-resistance with device mismatch (MC_MM_SWITCH=1): ten copies of the cell as in
* tapsel_ron.sp, copy j with SELj high; 10 mismatch samples (fixed seeds 11..20, ngspice mc_source),
* each a VX sweep over VDD/4..3VDD/4 in steps of VDD/200. Prints the worst switch of each sample and
* mc_rsw_max_kohm, the largest over samples and switches (limit 10 kOhm; the worst corner is ss).
* Run: python3 scripts/bench.py benches/cell/tapsel_ron_mc.sp --corner tt|ss|ff (the runner supplies models, corner and netlists).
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
let lo = vddc/4
let hi = 3*vddc/4
let stf = vddc/200
let worst = 0
let rf_max = 0
let rj = 0
let j = 0
let s = 0
while s < 10
  let seed = 11 + s
  setseed $&seed
  mc_source
  dc va $&lo $&hi $&stf
  let rf_max = 0
  let j = 0
  while j < 10
    let rj = vecmax(1m/(-i(vd$&j))/1000)
    if rj > rf_max
      let rf_max = rj
    end
    let j = j + 1
  end
  echo "seed $&seed: worst switch $&rf_max kOhm"
  if rf_max > worst
    let worst = rf_max
  end
  let s = s + 1
  destroy all
end
echo "mc_rsw_max_kohm = $&worst"
.endc
.end
