Papavol ipd: power-down supply current, logic included (papavol)
* Specification row ipd: power-down held, 1 MHz clock (1 ns edges) running; the mean VDD current over
* the twenty clock periods from 10 us to 30 us (the drivers' own supply is apart).
.include ../spice/papavol.spice
.include pins.inc
.include harness.inc

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vss vss 0 0
vclka clka 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vhi hi 0 {vdd}
vlo lo 0 0
xpclk clka clk vdrv vss papavol_pin
xppd hi pd vdrv vss papavol_pin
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
* linear solver KLU
option klu
save outp outn vdd#branch
tran 5n 30u 0 5n
meas tran ivdd avg i(vdd) from=10u to=30u
let ipd_ua = -1e6*ivdd
echo "ipd_ua = $&ipd_ua"
.endc
.end
