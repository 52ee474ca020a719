Papavol ipd: power-down supply current, logic included (papavol)
* Specification, ipd: power-down held, 1 MHz clock running (1 ns edges), both inputs at mid-supply,
* load 10 kOhm || 20 pF; the mean VDD current over whole clock periods of a transient, in uA: here
* the twenty periods from 10 us to 30 us.
.include ../spice/papavol.spice

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 {vdd}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vlo lo 0 0
xdut inp inn outp outn vdd vss pd clk lo lo lo lo papavol
rl outp outn 10k
cl outp outn 20p

.control
set num_threads=1
save outp outn vdd#branch
tran 5n 30u 0 5n
meas tran ivdd avg i(vdd) from=10u to=30u
let ipd_ua = -1e6*ivdd
echo "ipd_ua = $&ipd_ua"
.endc
.end
