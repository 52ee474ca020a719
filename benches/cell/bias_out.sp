Papavol bias: output currents and their compliance (papavol_bias)
* IBN/IBP at the nominal load, then with the load diode's voltage moved by -0.15 and +0.15 V (series source).
VDD vdd 0 {vdd}
VPD pd 0 0
VN_m ibn ibn_d 0
XLN ibn_d ibn_d 0 0 sky130_fd_pr__nfet_01v8 W=6 L=2
VP_m ibp_d ibp 0
XLP ibp_d ibp_d vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=2
XB pd ibn ibp bok vdd 0 papavol_bias
.option savecurrents
.control
set num_threads=1
op
let x=-i(vdd)*1e6
echo "idd_ua = $&x"
* start-up latch once running: S low, Q at VDD, so the S pull-up MSU (gate Q) is off; its current:
let x=v(xb.s)
echo "startup_s_v = $&x"
let x=v(vdd)-v(xb.q)
echo "startup_vdd_minus_q_v = $&x"
let x=@m.xb.xmsu1.msky130_fd_pr__pfet_01v8_lvt[id]*1e12
echo "startup_msu_pa = $&x"
let x=v(bok)/v(vdd)
echo "bok_over_vdd = $&x"
dc VN_m -0.15 0.15 0.15
let i=vn_m#branch
let v=v(ibn)
let a=i[1]*1e6
echo "ibn_ua = $&a"
let a=v[1]
echo "ibn_pin_v = $&a"
let a=100*(i[0]/i[1]-1)
echo "ibn_dev_m015_pct = $&a"
let a=100*(i[2]/i[1]-1)
echo "ibn_dev_p015_pct = $&a"
dc VP_m -0.15 0.15 0.15
let i=vp_m#branch
let v=v(ibp)
let a=i[1]*1e6
echo "ibp_ua = $&a"
let a=v[1]
echo "ibp_pin_v = $&a"
let a=100*(i[0]/i[1]-1)
echo "ibp_dev_m015_pct = $&a"
let a=100*(i[2]/i[1]-1)
echo "ibp_dev_p015_pct = $&a"
.endc
.end
