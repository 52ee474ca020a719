Papavol case: VDD ramped up with PD low (papavol; review R9 and R17)
* PD low and the clock running from the first instant, PD and CLK through papavol_pin (a kit buffer on
* the same ramping supply), the source through 100 Ohm per side (common mode VDD/2, 0.5 V
* differential, kept between the rails while VDD is under 0.5 V), 10 kOhm || 20 pF between the outputs
* and 20 pF from each to VSS. Two transients of the same circuit:
*   first, VDD from 0 to its corner value in 20 us (R9). mute_early: 1 if MUTE is ever low while VDD is
*      above 1 V and BOK has not yet risen, else 0; mute_after_bok_us: MUTE's release after BOK's
*      last rise (the sequence takes 14 clocks: at least 13 us).
*   then, VDD from 0 to its corner value in 1 ms (R17). ramp_mute_unsafe: 1 if MUTE is ever low while
*      VDD is between 1 V (logic defined) and vamp, the amplifier's least working supply (the highest
*      over the corners of benches/cell/bias_headroom.sp: 1.28 V at ff, rounded up), else 0;
*      ramp_mute_vdd_v: VDD at MUTE's release; ramp_err_pct: the distance of the differential
*      output's mean over the last 20 us from 0.5 V, in %; ramp_settle_us: from the end of the ramp
*      to the later of MUTE's release and the output's last entry into +-1% of 0.5 V (0 if both came
*      before); ramp_end_dev_pct: the output's largest distance from 0.5 V over the last 20 us.
.include ../spice/papavol.spice
.include pins.inc
.include harness.inc

.param vamp=1.35
vu u 0 pulse(0 1 0.5u 1n 1n 0.499u 1u)
vdd vdd 0 pwl(0 0 20u {vdd})
bclk clk_in 0 v = v(u)*v(vdd)
xclk clk_in clk vdd 0 papavol_pin
xpd 0 pd vdd 0 papavol_pin
bsp sp 0 v = min(v(vdd)/2 + 0.25, v(vdd))
bsn sn 0 v = max(v(vdd)/2 - 0.25, 0)
xsrc sp sn inp inn papavol_source
xdut inp inn outp outn vdd 0 pd clk 0 0 0 0 papavol
xload outp outn 0 papavol_load

.control
set num_threads=1
save vdd xdut.mute xdut.bok outp outn
* ---- 20 us ramp
tran 20n 70u 0 20n
meas tran tboka when v(xdut.bok) = 0.9 rise=last
meas tran tmutea when v(xdut.mute) = 0.9 fall=last
let before = (v(vdd) gt 1.0)*(time lt tboka)
let lowa = v(xdut.mute) lt v(vdd)/2
let mute_early = vecmax(before*lowa)
let mute_after_bok_us = 1e6*(tmutea - tboka)
let vf = v(vdd)[length(v(vdd)) - 1]
echo "mute_early = $&mute_early"
echo "mute_after_bok_us = $&mute_after_bok_us"
* ---- 1 ms ramp
alter @vdd[pwl] = [ 0 0 1m $&vf ]
tran 20n 1.1m 0 100n
let vamp = 1.35
let lowb = v(xdut.mute) lt v(vdd)/2
let ramp_mute_unsafe = vecmax(lowb*(v(vdd) gt 1.0)*(v(vdd) lt vamp))
meas tran tmuteb when v(xdut.mute) = 0.9 fall=last
meas tran ramp_mute_vdd_v find v(vdd) at=$&tmuteb
let vd = v(outp) - v(outn)
meas tran vend avg vd from=1.08m to=1.1m
let ramp_err_pct = 100*abs(vend/0.5 - 1)
let last = time gt 1.08m
let ramp_end_dev_pct = 100*vecmax(last*abs(vd/0.5 - 1))
let out = abs(vd/0.5 - 1) gt 0.01
let tset = vecmax(out*time)
if tmuteb gt tset
  let tset = tmuteb
end
let ramp_settle_us = 1e6*(tset - 1m)
if ramp_settle_us lt 0
  let ramp_settle_us = 0
end
echo "ramp_mute_unsafe = $&ramp_mute_unsafe"
echo "ramp_err_pct = $&ramp_err_pct"
echo "ramp_settle_us = $&ramp_settle_us"
echo "ramp_end_dev_pct = $&ramp_end_dev_pct"
.endc
.end
