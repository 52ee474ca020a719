Papavol iq: quiescent supply current, awake and unmuted, logic included (papavol)
* Specification row iq: the mean VDD current over the ten clock periods from 50 us to 60 us, once
* MUTE has been released (PD low from the start; the drivers' own supply is apart).
.include ../spice/papavol.spice
.include pins.inc
.include harness.inc

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0
vclka clka 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vlo lo 0 0
xpclk clka clk vdrv vss papavol_pin
xppd lo pd vdrv vss papavol_pin
xpv3 lo v3 vdrv vss papavol_pin
xpv2 lo v2 vdrv vss papavol_pin
xpv1 lo v1 vdrv vss papavol_pin
xpv0 lo v0 vdrv vss papavol_pin
vinp sp 0 {vdd/2}
vinn sn 0 {vdd/2}
xsrc sp sn inp inn papavol_source
xdut inp inn outp outn vdd vss pd clk v3 v2 v1 v0 papavol
xload outp outn 0 papavol_load

.control
set num_threads=1
option klu
save outp outn xdut.mute vdd#branch
* The record starts at power-up (uic), with no operating point: the sequencer's flip-flops have no
* unique DC state, and ngspice's search for one ended in its transient fallback.
tran 20n 60u 0 20n uic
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
