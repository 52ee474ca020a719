Papavol start-up: papavol_bias loaded by its amplifier, fast and slow VDD ramps and a power-down release
* Three copies of papavol_bias, each feeding its own papavol_amp (the amplifier's bias diodes and the
* gates they drive, inputs at VDD/2, SHORT high) through ammeters, each on its own supply:
*   a: VDD ramped 0 -> vdd in 1 us with PD low (time from 1 us)
*   b: VDD ramped 0 -> vdd in 1 ms with PD low (time from 1 ms)
*   c: VDD ramped in 1 us with PD high, PD falls at 20 us (time from 20 us)
* A case's time runs until BOK is high for good and both bias currents are within 1% of settled (the
* mean of the record's last 10 us); a case that never starts prints the record length. Beside them:
* X_bok_under80_points, time points with BOK high while either current is under 80% of settled;
* c_bok_in_pd_v, BOK's highest voltage while PD is high.
* Gear integration: the trapezoidal rule rings in the ammeter currents after the start-up edge.

vdda vdda 0 pwl(0 0 1u {vdd})
vpda pda 0 0
bmida mida 0 v = v(vdda)/2
xba pda ibna_b ibpa_b boka vdda 0 papavol_bias
vmna ibna_b ibna 0
vmpa ibpa ibpa_b 0
xaa mida mida outpa outna ibna ibpa pda vdda vdda 0 papavol_amp
cboka boka 0 2f

vddb vddb 0 pwl(0 0 1m {vdd})
vpdb pdb 0 0
bmidb midb 0 v = v(vddb)/2
xbb pdb ibnb_b ibpb_b bokb vddb 0 papavol_bias
vmnb ibnb_b ibnb 0
vmpb ibpb ibpb_b 0
xab midb midb outpb outnb ibnb ibpb pdb vddb vddb 0 papavol_amp
cbokb bokb 0 2f

vddc vddc 0 pwl(0 0 1u {vdd})
vpdc pdc 0 pwl(0 0 1u {vdd} 20u {vdd} 20.001u 0)
bmidc midc 0 v = v(vddc)/2
xbc pdc ibnc_b ibpc_b bokc vddc 0 papavol_bias
vmnc ibnc_b ibnc 0
vmpc ibpc ibpc_b 0
xac midc midc outpc outnc ibnc ibpc pdc vddc vddc 0 papavol_amp
cbokc bokc 0 2f

.option method=gear
.control
set num_threads=1
* linear solver KLU
option klu
save vdda vddb vddc boka bokb bokc vmna#branch vmpa#branch vmnb#branch vmpb#branch vmnc#branch vmpc#branch
tran 20n 1.06m 0 0.5u
let rec_us = 1e6*1.06m
let start_us = 0
* ---- case a: time from the end of the 1 us ramp
meas tran fin_a avg vmna#branch from=1.05m to=1.06m
meas tran fip_a avg vmpa#branch from=1.05m to=1.06m
meas tran bokend_a find v(boka) at=1.0599m
meas tran vddend_a find v(vdda) at=1.0599m
let t_a = rec_us
if (bokend_a gt 0.5*vddend_a) & (fin_a gt 1u) & (fip_a gt 1u)
  let lo = v(boka) lt 0.5*vddend_a
  let rn = vmna#branch/fin_a
  let rp = vmpa#branch/fip_a
  let tl = vecmax(lo*time)
  let tn = vecmax((abs(rn - 1) gt 0.01)*time)
  let tp = vecmax((abs(rp - 1) gt 0.01)*time)
  if tn gt tl
    let tl = tn
  end
  if tp gt tl
    let tl = tp
  end
  let t_a = 1e6*(tl - 1u)
  if t_a lt 0
    let t_a = 0
  end
  let hi = (v(boka) gt 0.5*v(vdda))*(v(vdda) gt 0.5)
  let under = hi*(((rn lt 0.8) + (rp lt 0.8)) gt 0)
  let x = mean(under)*length(under)
  echo "a_bok_under80_points = $&x"
  let x = 1e6*fin_a
  echo "a_ibn_ua = $&x"
  let x = 1e6*fip_a
  echo "a_ibp_ua = $&x"
end
echo "a_start_us = $&t_a"
if t_a gt start_us
  let start_us = t_a
end
* ---- case b: time from the end of the 1 ms ramp
meas tran fin_b avg vmnb#branch from=1.05m to=1.06m
meas tran fip_b avg vmpb#branch from=1.05m to=1.06m
meas tran bokend_b find v(bokb) at=1.0599m
meas tran vddend_b find v(vddb) at=1.0599m
let t_b = rec_us
if (bokend_b gt 0.5*vddend_b) & (fin_b gt 1u) & (fip_b gt 1u)
  let lo = v(bokb) lt 0.5*vddend_b
  let rn = vmnb#branch/fin_b
  let rp = vmpb#branch/fip_b
  let tl = vecmax(lo*time)
  let tn = vecmax((abs(rn - 1) gt 0.01)*time)
  let tp = vecmax((abs(rp - 1) gt 0.01)*time)
  if tn gt tl
    let tl = tn
  end
  if tp gt tl
    let tl = tp
  end
  let t_b = 1e6*(tl - 1m)
  if t_b lt 0
    let t_b = 0
  end
  let hi = (v(bokb) gt 0.5*v(vddb))*(v(vddb) gt 0.5)
  let under = hi*(((rn lt 0.8) + (rp lt 0.8)) gt 0)
  let x = mean(under)*length(under)
  echo "b_bok_under80_points = $&x"
  let x = 1e6*fin_b
  echo "b_ibn_ua = $&x"
  let x = 1e6*fip_b
  echo "b_ibp_ua = $&x"
end
echo "b_start_us = $&t_b"
if t_b gt start_us
  let start_us = t_b
end
* ---- case c: time from PD's fall
meas tran fin_c avg vmnc#branch from=1.05m to=1.06m
meas tran fip_c avg vmpc#branch from=1.05m to=1.06m
meas tran bokend_c find v(bokc) at=1.0599m
meas tran vddend_c find v(vddc) at=1.0599m
let t_c = rec_us
if (bokend_c gt 0.5*vddend_c) & (fin_c gt 1u) & (fip_c gt 1u)
  let lo = v(bokc) lt 0.5*vddend_c
  let rn = vmnc#branch/fin_c
  let rp = vmpc#branch/fip_c
  let tl = vecmax(lo*time)
  let tn = vecmax((abs(rn - 1) gt 0.01)*time)
  let tp = vecmax((abs(rp - 1) gt 0.01)*time)
  if tn gt tl
    let tl = tn
  end
  if tp gt tl
    let tl = tp
  end
  let t_c = 1e6*(tl - 20u)
  if t_c lt 0
    let t_c = 0
  end
  let hi = (v(bokc) gt 0.5*v(vddc))*(v(vddc) gt 0.5)
  let under = hi*(((rn lt 0.8) + (rp lt 0.8)) gt 0)
  let x = mean(under)*length(under)
  echo "c_bok_under80_points = $&x"
  let x = 1e6*fin_c
  echo "c_ibn_ua = $&x"
  let x = 1e6*fip_c
  echo "c_ibp_ua = $&x"
end
echo "c_start_us = $&t_c"
if t_c gt start_us
  let start_us = t_c
end
meas tran c_bok_in_pd_v max v(bokc) from=1.5u to=20u
echo "start_us = $&start_us"
.endc
.end
