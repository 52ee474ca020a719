Papavol case: a supply dip with PD low (papavol, sequencer as gate-level Icarus)
* VDD rises to its corner value in 1 us with PD low and the clock running, the macro wakes up, and at
* 60 us VDD dips to 0.6 V (1 us down, 20 us at 0.6 V, 1 us back up at 81 us); PD is never toggled.
* PD and CLK through papavol_pin (a kit buffer on the same supply), the source through 100 Ohm per
* side (common mode VDD/2, 0.5 V differential, kept between the rails while VDD is under 0.5 V),
* 10 kOhm || 20 pF between the outputs and 20 pF from each to VSS.
* dip_mute_unsafe: 1 if MUTE is low at any time from 2 us after the dip's start (the supervisor's
* reaction to the 1.2 V/us edge) while VDD is between 1 V and vamp, the amplifier's least working
* supply (the highest over the corners of benches/cell/bias_headroom.sp: 1.28 V at ff, rounded up),
* or while BOK has not risen again after the dip, else 0; dip_mute_after_bok_us: MUTE's release after
* BOK's last rise (the sequence takes 14 clocks); dip_err_pct: the distance of the differential
* output's mean over 140 to 160 us from its settled value before the dip (its mean over 40 to 60 us),
* in %; dip_settle_us: from the supply's return (82 us) to the later of MUTE's release and the
* output's last entry into +-1% of that settled value; dip_muted: 1 if MUTE rose during the dip;
* dip_pre_dev_pct: the output's largest distance from its settled value over 40 to 60 us, before the
* dip (the amplifier's own state, for comparison).
.include ../spice/papavol_cosim.spice
.include pins.inc
.include harness.inc

.param vamp=1.35
vu u 0 pulse(0 1 0.5u 1n 1n 0.499u 1u)
vdd vdd 0 pwl(0 0 1u {vdd} 60u {vdd} 61u 0.6 81u 0.6 82u {vdd})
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
option klu trtol=1
save vdd xdut.mute xdut.bok outp outn
tran 20n 160u 0 20n
let vamp = 1.35
meas tran tbok when v(xdut.bok) = 0.9 rise=last
meas tran tmute when v(xdut.mute) = 0.9 fall=last
let low = v(xdut.mute) lt v(vdd)/2
let after = time gt 62u
let weak = (v(vdd) gt 1.0)*(v(vdd) lt vamp)
let early = (time gt 62u)*(time lt tbok)*(v(vdd) gt 1.0)
let bad = low*after*((weak + early) gt 0)
let dip_mute_unsafe = vecmax(bad)
let dip_mute_after_bok_us = 1e6*(tmute - tbok)
let hi = (v(xdut.mute) gt v(vdd)/2)*(time gt 60u)*(time lt 82u)
let dip_muted = vecmax(hi)
let vd = v(outp) - v(outn)
meas tran vpre avg vd from=40u to=60u
meas tran vend avg vd from=140u to=160u
let dip_err_pct = 100*abs(vend/vpre - 1)
let pre = (time gt 40u)*(time lt 60u)
let dip_pre_dev_pct = 100*vecmax(pre*abs(vd/vpre - 1))
let out = (abs(vd/vpre - 1) gt 0.01)*(time gt 60u)
let tset = vecmax(out*time)
if tmute gt tset
  let tset = tmute
end
let dip_settle_us = 1e6*(tset - 82u)
echo "dip_mute_unsafe = $&dip_mute_unsafe"
echo "dip_muted = $&dip_muted"
echo "dip_mute_after_bok_us = $&dip_mute_after_bok_us"
echo "dip_err_pct = $&dip_err_pct"
echo "dip_settle_us = $&dip_settle_us"
echo "dip_pre_dev_pct = $&dip_pre_dev_pct"
.endc
.end
