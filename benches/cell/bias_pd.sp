Papavol bias: power-down current of papavol_bias
* PD = 1; the amplifier's two bias diodes at their sizes as loads (their own leakage is included in
* the VDD current).
VDD vdd 0 {vdd}
VPD pd 0 {vdd}
VN_m ibn ibn_d 0
XLN ibn_d ibn_d 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2
VP_m ibp_d ibp 0
XLP ibp_d ibp_d vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2
XB pd ibn ibp bok vdd 0 papavol_bias
CB bok 0 2f
.control
set num_threads=1
op
let x=-i(vdd)*1e9
echo "pd_idd_na = $&x"
let x=i(vn_m)*1e9
echo "pd_ibn_na = $&x"
let x=i(vp_m)*1e9
echo "pd_ibp_na = $&x"
let x=v(bok)
echo "pd_bok_v = $&x"
let x=v(xb.vp)
echo "pd_vp_v = $&x"
let x=v(xb.vn)
echo "pd_vn_v = $&x"
let x=v(xb.s)
echo "pd_startup_s_v = $&x"
let x=v(xb.q)
echo "pd_startup_q_v = $&x"
let x=v(xb.vnb)
echo "pd_vnb_v = $&x"
.endc
.end
