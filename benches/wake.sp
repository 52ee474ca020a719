Papavol wake: power-down release to settled output, and the click (papavol, sequencer as gate-level Icarus)
* Specification rows wake time and wake step; project rows: the output during power-down and the
* output common mode's excursion while shorted and muted.
.include ../spice/papavol_cosim.spice
.include pins.inc
.include harness.inc

.param trel=5u rclk=1 cclk=1f
vdd vdd 0 {vdd}
vss vss 0 0
* digital pins through kit buffers: 1 MHz clock, PD released at trel, code 0000
vclka clka 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vpda pda 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
vlo lo 0 0
xpclk clka clkb vdd vss papavol_pin
* the clock's edge at the pin: sharp by default; rclk = 1k, cclk = 1p give about 10 ns
rclk clkb clk {rclk}
cclk clk 0 {cclk}
xppd pda pd vdd vss papavol_pin
xpv3 lo v3 vdd vss papavol_pin
xpv2 lo v2 vdd vss papavol_pin
xpv1 lo v1 vdd vss papavol_pin
xpv0 lo v0 vdd vss papavol_pin
* 0.5 V DC differential source at VDD/2 common mode, 100 Ohm per side
vinp sp 0 {vdd/2+0.25}
vinn sn 0 {vdd/2-0.25}
xsrc sp sn inp inn papavol_source
xdut inp inn outp outn vdd vss pd clk v3 v2 v1 v0 papavol
* load: 10 kOhm || 20 pF between the outputs, 20 pF from each to VSS
xload outp outn 0 papavol_load

.control
set num_threads=1
* trtol=1, which ngspice sets anyway with XSPICE devices: at the default 7 the click at ss read a
* quarter of its size and the settled output 0.6% low at ff
option klu trtol=1
save outp outn clk xdut.mute xdut.short xdut.bok
* record: 5 us of power-down, then 25 us; the settled value is the last 2 us, so a wake-up later than
* 23 us gives no figure (the limit is 40 us; the record is kept short for CI's time)
tran 20n 30u 0 20n
let vh = @vdd[dc]
let trel = 5u
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn))/2
* the waveform for the datasheet's plot, in the run folder
set wr_singlescale
wrdata wake_wave.txt vd vc v(xdut.mute) v(xdut.short)
meas tran tmute when v(xdut.mute) = 0.9 fall=last
meas tran tbok when v(xdut.bok) = 0.9 rise=last
meas tran tshort when v(xdut.short) = 0.9 fall=last
meas tran vfin avg vd from=28u to=30u
meas tran vcfin avg vc from=28u to=30u
* settled: the mean of the last 2 us; wake: the later of MUTE's release and the last entry into +-1%
let out = abs(vd - vfin) gt 0.01*abs(vfin)
let tset = vecmax(time*out)
* an output still leaving the band in the last 2 us has not settled: no figure
if tset > 28u
  echo "wake: the output has not settled by the end of the record"
  quit 1
end
let twake = tset
if tmute > tset
  let twake = tmute
end
let wake_us = 1e6*(twake - trel)
let inwin = (time ge trel) * (time le tmute)
let step_mv = 1000*vecmax(abs(vd)*inwin)
let cm_exc_mv = 1000*vecmax(abs(vc - vh/2)*inwin)
let inpd = time lt trel
let pd_vd_mv = 1000*vecmax(abs(vd)*inpd)
let bok_us = 1e6*(tbok - trel)
let short_us = 1e6*(tshort - trel)
let mute_us = 1e6*(tmute - trel)
let out_cm_err_mv = 1000*abs(vcfin - vh/2)
let vfin_mv = 1000*vfin
let v10 = 0.1*vh
let v90 = 0.9*vh
meas tran tc10 when v(clk) = $&v10 rise=3
meas tran tc90 when v(clk) = $&v90 rise=3
let clk_rise_ns = 1e9*(tc90 - tc10)
echo "wake_us = $&wake_us"
echo "step_mv = $&step_mv"
echo "pd_vd_mv = $&pd_vd_mv"
echo "cm_exc_mv = $&cm_exc_mv"
echo "bok_us = $&bok_us"
echo "short_us = $&short_us"
echo "mute_us = $&mute_us"
echo "settled_vd_mv = $&vfin_mv"
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "clk_rise_ns = $&clk_rise_ns"
.endc
.end
