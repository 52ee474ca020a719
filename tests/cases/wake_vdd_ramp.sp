Papavol case: VDD ramped up with PD low (papavol; review R9)
* VDD rises from 0 to its corner value in 20 us with PD low and the clock running. The sequencer's
* flip-flops power up in any state; papavol_ctrl is held in reset while BOK is low, so MUTE must stay
* high until the count after BOK's rise.
* Figures: mute_early, 1 if MUTE is ever low while VDD is above 1 V and BOK has not yet risen, else 0;
* mute_after_bok_us, MUTE's release after BOK's last rise (the sequence takes 14 clocks: at least
* 13 us).
.include ../../spice/papavol.spice

vdd vdd 0 pwl(0 0 20u {vdd})
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vlo lo 0 0
vinp inp 0 pwl(0 0 20u {vdd/2})
vinn inn 0 pwl(0 0 20u {vdd/2})
xdut inp inn outp outn vdd vss lo clk lo lo lo lo papavol
rl outp outn 10k
cl outp outn 20p

.control
set num_threads=1
save outp outn vdd xdut.mute xdut.bok
tran 20n 70u 0 20n
let vh = vecmax(v(vdd))
meas tran tbok when v(xdut.bok) = 0.9 rise=last
meas tran tmute when v(xdut.mute) = 0.9 fall=last
let before = (v(vdd) gt 1.0) * (time lt tbok)
let low = v(xdut.mute) lt v(vdd)/2
let mute_early = vecmax(before*low)
let mute_after_bok_us = 1e6*(tmute - tbok)
echo "mute_early = $&mute_early"
echo "mute_after_bok_us = $&mute_after_bok_us"
.endc
.end
