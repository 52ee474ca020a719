Papavol case: VDD ramped up with PD low (papavol, sequencer as gate-level Icarus)
* PD low and the clock running from the first instant, PD and CLK through papavol_pin (a kit buffer on
* the same ramping supply), the source through 100 Ohm per side (common mode VDD/2, 0.5 V
* differential, kept between the rails while VDD is under 0.5 V), 10 kOhm || 20 pF between the outputs
* and 20 pF from each to VSS. VDD rises from 0 to its corner value in tramp: 1 ms by default, 20 us as
* the fast case.
*   mute_early: 1 if MUTE is ever low while VDD is above 1 V and BOK has not yet risen, else 0;
*   mute_after_bok_us: MUTE's release after BOK's last rise (the sequence takes 14 clocks: at least
*      13 us);
*   ramp_mute_unsafe: 1 if MUTE is ever low while VDD is between 1 V (logic defined) and vamp, the
*      amplifier's least working supply (the highest over the corners of benches/cell/bias_headroom.sp:
*      1.28 V at ff, rounded up), else 0; ramp_mute_vdd_v: VDD at MUTE's release;
*   ramp_err_pct: the distance of the differential output's mean over the last 20 us from 0.5 V, in %;
*   ramp_settle_us: from the end of the ramp to the later of MUTE's release and the output's last entry
*      into +-1% of 0.5 V (0 if both came before); ramp_end_dev_pct: the output's largest distance from
*      0.5 V over the last 20 us.
* The sequencer runs one Icarus simulation a process, which cannot be restarted, so each ramp is a run
* of its own.
.include ../spice/papavol_cosim.spice
.include pins.inc
.include harness.inc

.param vamp=1.35 tramp=1m
vu u 0 pulse(0 1 0.5u 1n 1n 0.499u 1u)
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vramp ramp_end 0 {tramp}
bclk clk_in 0 v = v(u)*v(vdd)
xclk clk_in clk vdd 0 papavol_pin
xpd 0 pd vdd 0 papavol_pin
bsp sp 0 v = min(v(vdd)/2 + 0.25, v(vdd))
bsn sn 0 v = max(v(vdd)/2 - 0.25, 0)
xsrc sp sn inp inn papavol_source
xdut inp inn outp outn vdd 0 pd clk 0 0 0 0 papavol
xload outp outn 0 papavol_load

* record: the ramp and 50 us or a tenth of the ramp after it; largest step 20 ns on the fast ramp
.tran 20n {tramp + max(50u, 0.1*tramp)} 0 {min(100n, tramp/1000)}

.control
set num_threads=1
* trtol=1, as ngspice sets it with XSPICE devices
option klu trtol=1
save vdd ramp_end xdut.mute xdut.bok outp outn
run
let vamp = 1.35
let tramp = v(ramp_end)[0]
let tstop = time[length(time) - 1]
let tlast = tstop - 20u

* MUTE against BOK
meas tran tbok when v(xdut.bok) = 0.9 rise=last
meas tran tmute when v(xdut.mute) = 0.9 fall=last
let before = (v(vdd) gt 1.0)*(time lt tbok)
let low = v(xdut.mute) lt v(vdd)/2
let mute_early = vecmax(before*low)
let mute_after_bok_us = 1e6*(tmute - tbok)

* MUTE against the amplifier's least supply
let ramp_mute_unsafe = vecmax(low*(v(vdd) gt 1.0)*(v(vdd) lt vamp))
meas tran ramp_mute_vdd_v find v(vdd) at=$&tmute

* the output after the ramp
let vd = v(outp) - v(outn)
meas tran vend avg vd from=$&tlast to=$&tstop
let ramp_err_pct = 100*abs(vend/0.5 - 1)
let last = time gt tlast
let ramp_end_dev_pct = 100*vecmax(last*abs(vd/0.5 - 1))
let out = abs(vd/0.5 - 1) gt 0.01
let tset = vecmax(out*time)
if tmute gt tset
  let tset = tmute
end
let ramp_settle_us = 1e6*(tset - tramp)
if ramp_settle_us lt 0
  let ramp_settle_us = 0
end
echo "mute_early = $&mute_early"
echo "mute_after_bok_us = $&mute_after_bok_us"
echo "ramp_mute_unsafe = $&ramp_mute_unsafe"
echo "ramp_err_pct = $&ramp_err_pct"
echo "ramp_settle_us = $&ramp_settle_us"
echo "ramp_end_dev_pct = $&ramp_end_dev_pct"
.endc
.end
