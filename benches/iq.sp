Papavol iq: quiescent supply current, awake and unmuted, logic included (papavol)
* Specification, iq: awake and unmuted, code 0000, 1 MHz clock running, both inputs at mid-supply, no
* signal, load 10 kOhm || 20 pF; the mean VDD current over whole clock periods of a transient, in uA.
* PD is low from the start; the sequencer releases MUTE about 20 us later. The mean is taken over
* the ten clock periods from 50 us to 60 us, and only if MUTE has been released by then.
.include ../spice/papavol.spice

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 0
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vlo lo 0 0
xdut inp inn outp outn vdd vss pd clk lo lo lo lo papavol
rl outp outn 10k
cl outp outn 20p

.control
set num_threads=1
save outp outn xdut.mute vdd#branch
tran 20n 60u 0 20n
meas tran ivdd avg i(vdd) from=50u to=60u
meas tran vmute avg v(xdut.mute) from=50u to=60u
let vh = @vdd[dc]
if vmute < vh/2
  let iq_ua = -1e6*ivdd
  echo "iq_ua = $&iq_ua"
else
  echo "iq: MUTE still high at 50 us, no figure"
end
.endc
.end
