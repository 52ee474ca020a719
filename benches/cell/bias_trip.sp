Papavol bias supervision: BOK's supply trip points and restart after supply dips (papavol_bias)
* Each copy of papavol_bias feeds the amplifier's two bias diodes at their sizes (nfet_01v8 6/2 on IBN,
* pfet_01v8 12/2 on IBP), PD low.
*   t: VDD rises 0 -> 1.98 V in 400 us, stays 50 us, falls to 0.8 V in 400 us (2.5 to 5 mV/us)
*      bok_rise_v, bok_fall_v: VDD where BOK last rises on the way up and first falls on the way down;
*      h1_rise_v, h2_rise_v: the same for the input-stage replica (K1) and the floor (K2) alone
*   a, b, c: VDD at the corner value, dips to 0.6 V for 20 us at 50 us; edges of 1 us (a), 10 ns (b),
*      1 us down and 1 ms back (c). dip_restart_fail: copies whose BOK is not high with IBN within 1%
*      of its value before the dip at the end (1.15 ms)

vddt vddt 0 pwl(0 0 400u 1.98 450u 1.98 850u 0.8)
xbt 0 ibnt ibpt bokt vddt 0 papavol_bias
xlnt ibnt ibnt 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2
xlpt ibpt ibpt vddt vddt sky130_fd_pr__pfet_01v8 W=12 L=2

vdda vdda 0 pwl(0 0 1u {vdd} 50u {vdd} 51u 0.6 71u 0.6 72u {vdd})
xba 0 ibna_b ibpa boka vdda 0 papavol_bias
vma ibna_b ibna 0
xlna ibna ibna 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2
xlpa ibpa ibpa vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=2
vddb vddb 0 pwl(0 0 1u {vdd} 50u {vdd} 50.01u 0.6 70u 0.6 70.01u {vdd})
xbb 0 ibnb_b ibpb bokb vddb 0 papavol_bias
vmb ibnb_b ibnb 0
xlnb ibnb ibnb 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2
xlpb ibpb ibpb vddb vddb sky130_fd_pr__pfet_01v8 W=12 L=2
vddc vddc 0 pwl(0 0 1u {vdd} 50u {vdd} 51u 0.6 71u 0.6 1.071m {vdd})
xbc 0 ibnc_b ibpc bokc vddc 0 papavol_bias
vmc ibnc_b ibnc 0
xlnc ibnc ibnc 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2
xlpc ibpc ibpc vddc vddc sky130_fd_pr__pfet_01v8 W=12 L=2

.option method=gear
.control
set num_threads=1
save vddt bokt xbt.k1 xbt.k2 vdda vddb vddc boka bokb bokc vma#branch vmb#branch vmc#branch
tran 50n 1.15m 0 0.5u
* ---- trip points
let up = time lt 400u
let dn = (time gt 450u)*(time lt 850u)
let vh = v(vddt)/2
let bad = v(bokt) lt vh
let t1 = vecmax(up*bad*time)
let t2 = vecmin(time + 1 - dn*bad)
meas tran bok_rise_v find v(vddt) at=$&t1
meas tran bok_fall_v find v(vddt) at=$&t2
let bad = v(xbt.k1) lt vh
let t1 = vecmax(up*bad*time)
meas tran h1_rise_v find v(vddt) at=$&t1
let bad = v(xbt.k2) lt vh
let t1 = vecmax(up*bad*time)
meas tran h2_rise_v find v(vddt) at=$&t1
let bok_hyst_mv = 1000*(bok_rise_v - bok_fall_v)
echo "bok_hyst_mv = $&bok_hyst_mv"
* ---- dips
let nfail = 0
meas tran na0 find i(vma) at=49u
meas tran va0 find v(vdda) at=49u
meas tran na1 find i(vma) at=1.149m
meas tran ba1 find v(boka) at=1.149m
if (abs(na1/na0 - 1) gt 0.01) | (ba1 lt 0.5*va0)
  let nfail = nfail + 1
end
meas tran nb0 find i(vmb) at=49u
meas tran vb0 find v(vddb) at=49u
meas tran nb1 find i(vmb) at=1.149m
meas tran bb1 find v(bokb) at=1.149m
if (abs(nb1/nb0 - 1) gt 0.01) | (bb1 lt 0.5*vb0)
  let nfail = nfail + 1
end
meas tran nc0 find i(vmc) at=49u
meas tran vc0 find v(vddc) at=49u
meas tran nc1 find i(vmc) at=1.149m
meas tran bc1 find v(bokc) at=1.149m
if (abs(nc1/nc0 - 1) gt 0.01) | (bc1 lt 0.5*vc0)
  let nfail = nfail + 1
end
echo "dip_restart_fail = $&nfail"
.endc
.end
