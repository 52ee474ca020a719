Papavol wake: power-down release to settled output, and the click (papavol with its sequencer)
* Specification, wake time and wake step: 1 MHz clock (1 ns edges), code 0000, 0.5 V DC differential
* input at VDD/2 common mode, load 10 kOhm || 20 pF, power-down released at 10 us.
*   wake_us: the later of MUTE's release and the last entry of V(OUTP) - V(OUTN) into +-1% of its
*            settled value (the mean of the last 2 us of an 80 us record), from the release
*   step_mv: the largest |V(OUTP) - V(OUTN)| from the release until MUTE's release
* Project figures: pd_vd_mv, the largest |V(OUTP) - V(OUTN)| during power-down (review R8); bok_us,
* short_us: BOK's rise and SHORT's release after the release; out_cm_err_mv: the output common mode's
* distance from VDD/2 at the end.
.include ../spice/papavol.spice

.param trel=10u
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
vinp inp 0 {vdd/2+0.25}
vinn inn 0 {vdd/2-0.25}
vlo lo 0 0
xdut inp inn outp outn vdd vss pd clk lo lo lo lo papavol
rl outp outn 10k
cl outp outn 20p

.control
set num_threads=1
save outp outn xdut.mute xdut.short xdut.bok
tran 20n 80u 0 20n
let vh = @vdd[dc]
let trel = 10u
let vd = v(outp) - v(outn)
meas tran tmute when v(xdut.mute) = 0.9 fall=last
meas tran tbok when v(xdut.bok) = 0.9 rise=last
meas tran tshort when v(xdut.short) = 0.9 fall=last
meas tran vfin avg vd from=78u to=80u
meas tran vcm avg v(outp) from=78u to=80u
meas tran vcmn avg v(outn) from=78u to=80u
let out = abs(vd - vfin) gt 0.01*abs(vfin)
let tset = vecmax(time*out)
let twake = tset
if tmute > tset
  let twake = tmute
end
let wake_us = 1e6*(twake - trel)
let inwin = (time ge trel) * (time le tmute)
let step_mv = 1000*vecmax(abs(vd)*inwin)
let inpd = time lt trel
let pd_vd_mv = 1000*vecmax(abs(vd)*inpd)
let bok_us = 1e6*(tbok - trel)
let short_us = 1e6*(tshort - trel)
let mute_us = 1e6*(tmute - trel)
let out_cm_err_mv = 1000*abs((vcm + vcmn)/2 - vh/2)
let vfin_mv = 1000*vfin
echo "wake_us = $&wake_us"
echo "step_mv = $&step_mv"
echo "pd_vd_mv = $&pd_vd_mv"
echo "bok_us = $&bok_us"
echo "short_us = $&short_us"
echo "mute_us = $&mute_us"
echo "settled_vd_mv = $&vfin_mv"
echo "out_cm_err_mv = $&out_cm_err_mv"
.endc
.end
