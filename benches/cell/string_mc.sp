* papavol_string mismatch sanity check: tap ratios and the string's own step error over a few
* mismatch samples (MC_MM_SWITCH=1, fixed seeds). Each unit is its own instance, so each unit
* gets its own draw of body and head mismatch.
* Run: python3 scripts/bench.py benches/cell/string_mc.sp --corner tt|ss|ff (the runner supplies models, corner and netlists).
vin  in  0 dc 1
vout out 0 dc 0
x1 in out t0 t1 t2 t3 t4 t5 t6 t7 t8 0 papavol_string

.control
set num_threads=1
let nsamp = 10
let worst = 0
let rr = vector(10)
let ss = vector(10)
let s = 0
while s < nsamp
  let seed = 101 + s
  setseed $&seed
  mc_source
  op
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
  let g = 20*log10(v/(1-v))
  let serr = 0
  let k = 0
  while k < 8
    let e = abs(g[k] - g[k+1] - 3)
    if e > serr
      let serr = e
    end
    let k = k + 1
  end
  let r = 1/(-i(vin))/1000
  let rt0 = v(t0)
  echo "sample $&seed: rtot_kohm = $&r ratio_t0 = $&rt0 step_err_db = $&serr"
  let ss[s] = serr
  if serr > worst
    let worst = serr
  end
  let s = s + 1
  destroy all
end
echo "string_mc_samples = $&nsamp"
echo "string_mc_step_err_db_max = $&worst"
.endc
.end
