Papavol case: 0 dB gain with the source common mode near either rail (papavol_core; review R7)
* The 1 kHz gain at code 0000 with the source common mode at 0.1 VDD, VDD/2 and 0.9 VDD. Near a rail
* the active input pair runs at 4I and pushes 2I into one folding node; if the summing stage's
* sources cannot take it, a cascode cuts off and the gain collapses. Figure: g0_cm_dev_db, the larger
* |G(0.1 VDD) - G(VDD/2)| and |G(0.9 VDD) - G(VDD/2)|, in dB. Load 10 kOhm || 20 pF. The source drives
* INP and INN through 100 Ohm per side.
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vinp srcp 0 dc {vdd/2} ac 0.5
vinn srcn 0 dc {vdd/2} ac 0.5 180
xsrc srcp srcn inp inn papavol_source
xload outp outn 0 papavol_load
vlo lo 0 0
xdut inp inn outp outn vdd vss lo lo lo lo lo lo lo bok papavol_core

.control
set num_threads=1
* linear solver KLU (design notes, fourth round)
option klu
let vh = @vdd[dc]
compose cm values 0.5 0.1 0.9
let g = vector(3)
let k = 0
while k < 3
  alter vinp dc = vh*const.cm[k]
  alter vinn dc = vh*const.cm[k]
  ac lin 1 1k 1k
  let const.g[k] = db(v(outp) - v(outn))
  let k = k + 1
end
let glo = const.g[1]
let gmid = const.g[0]
let ghi = const.g[2]
echo "g0_cm_mid_db = $&gmid"
echo "g0_cm_low_db = $&glo"
echo "g0_cm_high_db = $&ghi"
let d = vecmax(abs(const.g - gmid))
echo "g0_cm_dev_db = $&d"
.endc
.end
