* papavol_bias start-up bench. Run from /work/main: python3 scripts/bench.py benches/cell/bias_startup.sp --corner tt|ss|ff
* The runner supplies the models, .temp, .param vdd and the leaf netlists (build/netlist, scripts/netlist.sh papavol_bias).
* Three copies of the cell, each with its own supply and loads, in one transient:
*   A: VDD ramped 0 -> vdd in 1 us, PD low      B: VDD ramped 0 -> vdd in 100 us, PD low
*   C: VDD ramped in 1 us with PD high; PD falls (1 ns) at 20 us
* Loads: IBN into a diode-connected nfet_01v8_lvt 2/1, IBP from a diode-connected pfet_01v8_lvt 4/1, BOK 2 fF.
* Figures: BOK rise time (and VDD then), settling of IBN/IBP to 1% of their final values (end of run), the
* smaller of IBN/final and IBP/final when BOK rises, and the count of time points with BOK high (above
* VDD(t)/2, with VDD(t) > 0.5 V) while either output current is under 80% of its final value (must be 0).
* Gear integration: with the default trapezoidal rule the ammeter currents (VN*, VP* in series with the
* load diodes) ring numerically by +-10% for tens of us after the start-up edge (a bench artifact, not
* the circuit: the internal nodes are settled to microvolts); gear does not ring.
.param tpd=20u
* case A
VDDA vdda 0 PWL(0 0 1u {vdd})
VPDA pda 0 0
VNA ibna ibna_d 0
XLNA ibna_d ibna_d 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1
VPA ibpa_d ibpa 0
XLPA ibpa_d ibpa_d vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XA pda ibna ibpa boka vdda 0 papavol_bias
CA boka 0 2f
* case B
VDDB vddb 0 PWL(0 0 100u {vdd})
VPDB pdb 0 0
VNB ibnb ibnb_d 0
XLNB ibnb_d ibnb_d 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1
VPB ibpb_d ibpb 0
XLPB ibpb_d ibpb_d vddb vddb sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XB pdb ibnb ibpb bokb vddb 0 papavol_bias
CB bokb 0 2f
* case C
VDDC vddc 0 PWL(0 0 1u {vdd})
VPDC pdc 0 PWL(0 0 1u {vdd} {tpd} {vdd} {tpd+1n} 0)
VNC ibnc ibnc_d 0
XLNC ibnc_d ibnc_d 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1
VPC ibpc_d ibpc 0
XLPC ibpc_d ibpc_d vddc vddc sky130_fd_pr__pfet_01v8_lvt W=4 L=1
XC pdc ibnc ibpc bokc vddc 0 papavol_bias
CC bokc 0 2f
.option method=gear
.control
set num_threads=1
save vdda vddb vddc boka bokb bokc pdc vna#branch vpa#branch vnb#branch vpb#branch vnc#branch vpc#branch
+ xa.c1 xa.c2 xa.h xa.s xb.c1 xb.c2 xb.h xb.s xc.c1 xc.c2 xc.h xc.s
tran 5n 140u 0 20n
let n=length(time)
let tpd=20u
* ---- case a
let in=vna#branch
let ip=vpa#branch
let fin=in[n-1]
let fip=ip[n-1]
let x=fin*1e6
echo "a_ibn_final_ua = $&x"
let x=fip*1e6
echo "a_ibp_final_ua = $&x"
let x=v(boka)[n-1]/v(vdda)[n-1]
echo "a_bok_final_over_vdd = $&x"
* detector inputs of the BOK NOR at the end (low = ok): C1, C2, headroom H, start-up S
let x=v(xa.c1)[n-1]
echo "a_c1_final_v = $&x"
let x=v(xa.c2)[n-1]
echo "a_c2_final_v = $&x"
let x=v(xa.h)[n-1]
echo "a_h_final_v = $&x"
let x=v(xa.s)[n-1]
echo "a_s_final_v = $&x"
let rn=in/fin
let rp=ip/fip
let rmin=rn-(rn-rp)*(rn gt rp)
let hi=(v(boka) gt 0.5*v(vdda))*(v(vdda) gt 0.5)
let t0=0
let bad=hi*(rmin lt 0.8)
let x=mean(bad)*length(bad)
echo "a_bok_high_under80_points = $&x"
let tb=time+(1-hi)*1
let tbok=vecmin(tb)
if tbok < 1
  let x=(tbok-t0)*1e6
  echo "a_bok_rise_us = $&x"
  meas tran vb_a find v(vdda) at=$&tbok
  echo "a_vdd_at_bok_v = $&vb_a"
  meas tran rb_a find rmin at=$&tbok
  echo "a_min_ratio_at_bok = $&rb_a"
* highest BOK voltage up to 20 ns before its rise (low = BOK held low while VDD ramps)
  let bb=v(boka)*(time lt tbok-20n)
  let x=vecmax(bb)
  echo "a_bok_max_before_rise_v = $&x"
end
let tsn=vecmax((abs(rn-1) gt 0.01)*time)
let tsp=vecmax((abs(rp-1) gt 0.01)*time)
let x=(tsn-t0)*1e6
echo "a_ibn_settle_1pct_us = $&x"
let x=(tsp-t0)*1e6
echo "a_ibp_settle_1pct_us = $&x"
let x=vecmax(rn)
echo "a_ibn_peak_ratio = $&x"
let x=vecmax(rp)
echo "a_ibp_peak_ratio = $&x"
* ---- case b
let in=vnb#branch
let ip=vpb#branch
let fin=in[n-1]
let fip=ip[n-1]
let x=fin*1e6
echo "b_ibn_final_ua = $&x"
let x=fip*1e6
echo "b_ibp_final_ua = $&x"
let x=v(bokb)[n-1]/v(vddb)[n-1]
echo "b_bok_final_over_vdd = $&x"
* detector inputs of the BOK NOR at the end (low = ok): C1, C2, headroom H, start-up S
let x=v(xb.c1)[n-1]
echo "b_c1_final_v = $&x"
let x=v(xb.c2)[n-1]
echo "b_c2_final_v = $&x"
let x=v(xb.h)[n-1]
echo "b_h_final_v = $&x"
let x=v(xb.s)[n-1]
echo "b_s_final_v = $&x"
let rn=in/fin
let rp=ip/fip
let rmin=rn-(rn-rp)*(rn gt rp)
let hi=(v(bokb) gt 0.5*v(vddb))*(v(vddb) gt 0.5)
let t0=0
let bad=hi*(rmin lt 0.8)
let x=mean(bad)*length(bad)
echo "b_bok_high_under80_points = $&x"
let tb=time+(1-hi)*1
let tbok=vecmin(tb)
if tbok < 1
  let x=(tbok-t0)*1e6
  echo "b_bok_rise_us = $&x"
  meas tran vb_b find v(vddb) at=$&tbok
  echo "b_vdd_at_bok_v = $&vb_b"
  meas tran rb_b find rmin at=$&tbok
  echo "b_min_ratio_at_bok = $&rb_b"
* highest BOK voltage up to 20 ns before its rise (low = BOK held low while VDD ramps)
  let bb=v(bokb)*(time lt tbok-20n)
  let x=vecmax(bb)
  echo "b_bok_max_before_rise_v = $&x"
end
let tsn=vecmax((abs(rn-1) gt 0.01)*time)
let tsp=vecmax((abs(rp-1) gt 0.01)*time)
let x=(tsn-t0)*1e6
echo "b_ibn_settle_1pct_us = $&x"
let x=(tsp-t0)*1e6
echo "b_ibp_settle_1pct_us = $&x"
let x=vecmax(rn)
echo "b_ibn_peak_ratio = $&x"
let x=vecmax(rp)
echo "b_ibp_peak_ratio = $&x"
* ---- case c
let in=vnc#branch
let ip=vpc#branch
let fin=in[n-1]
let fip=ip[n-1]
let x=fin*1e6
echo "c_ibn_final_ua = $&x"
let x=fip*1e6
echo "c_ibp_final_ua = $&x"
let x=v(bokc)[n-1]/v(vddc)[n-1]
echo "c_bok_final_over_vdd = $&x"
* detector inputs of the BOK NOR at the end (low = ok): C1, C2, headroom H, start-up S
let x=v(xc.c1)[n-1]
echo "c_c1_final_v = $&x"
let x=v(xc.c2)[n-1]
echo "c_c2_final_v = $&x"
let x=v(xc.h)[n-1]
echo "c_h_final_v = $&x"
let x=v(xc.s)[n-1]
echo "c_s_final_v = $&x"
let rn=in/fin
let rp=ip/fip
let rmin=rn-(rn-rp)*(rn gt rp)
let hi=(v(bokc) gt 0.5*v(vddc))*(v(vddc) gt 0.5)*(time gt tpd)
let t0=tpd
let bad=hi*(rmin lt 0.8)
let x=mean(bad)*length(bad)
echo "c_bok_high_under80_points = $&x"
let tb=time+(1-hi)*1
let tbok=vecmin(tb)
if tbok < 1
  let x=(tbok-t0)*1e6
  echo "c_bok_rise_us = $&x"
  meas tran vb_c find v(vddc) at=$&tbok
  echo "c_vdd_at_bok_v = $&vb_c"
  meas tran rb_c find rmin at=$&tbok
  echo "c_min_ratio_at_bok = $&rb_c"
end
let tsn=vecmax((abs(rn-1) gt 0.01)*time)
let tsp=vecmax((abs(rp-1) gt 0.01)*time)
let x=(tsn-t0)*1e6
echo "c_ibn_settle_1pct_us = $&x"
let x=(tsp-t0)*1e6
echo "c_ibp_settle_1pct_us = $&x"
let x=vecmax(rn)
echo "c_ibn_peak_ratio = $&x"
let x=vecmax(rp)
echo "c_ibp_peak_ratio = $&x"
meas tran c_bokmax_pd max v(bokc) from=1.5u to=20u
echo "c_bok_max_in_pd_v = $&c_bokmax_pd"
.endc
.end
