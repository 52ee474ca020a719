Papavol THD: 1 kHz, 0 dB, 2 Vpp differential out into 10 kOhm || 20 pF (papavol_core)
* Specification, THD: code 0000, 1 kHz sine, 2 Vpp differential out, 10 kOhm || 20 pF between OUTP
* and OUTN; harmonics 2 to 9 over the fundamental, in dB, from a settled record of whole periods.
* The record is the last 2 ms (two periods) of a 3 ms transient, resampled every 0.25 us; each
* harmonic is a single-bin DFT over those whole periods, so no window is needed. The source drives INP
* and INN through 100 Ohm per side.
* A second copy of the same strings and tap selectors, closed by an ideal amplifier (thd_ideal_amp)
* in place of papavol_amp, shows the bench's own floor as thd_floor_db (it must lie under -100 dB).
.include ../spice/papavol_core.spice
.include harness.inc

.subckt thd_ideal_amp VIP VIN OUTP OUTN VDD VSS
* ideal fully differential amplifier: a single-pole integrator, 1e9 DC gain and 10 MHz gain-bandwidth
* (1 S into 15.9 nF), outputs at VDD/2 -+ half of it
gd 0 d VIP VIN 1
cd d 0 15.9n
rd d 0 1e9
bp OUTP 0 v = v(VDD)/2 + v(d)/2
bn OUTN 0 v = v(VDD)/2 - v(d)/2
.ends thd_ideal_amp

vdd vdd 0 {vdd}
vss vss 0 0
* source: 1 V peak differential (2 Vpp), common mode VDD/2
vinp srcp 0 dc {vdd/2} sin({vdd/2} 0.5 1k)
vinn srcn 0 dc {vdd/2} sin({vdd/2} -0.5 1k)
xsrc srcp srcn inp inn papavol_source
vpd pd 0 0
vshort short 0 0
vmute mute 0 0
* the code (0000 for the specification's row; `make thd CODE=...` sets c3..c0)
.param c3=0 c2=0 c1=0 c0=0
vc3 k3 0 {vdd*c3}
vc2 k2 0 {vdd*c2}
vc1 k1 0 {vdd*c1}
vc0 k0 0 {vdd*c0}
vlo lo 0 0
xdut inp inn outp outn vdd vss pd k3 k2 k1 k0 mute short bok papavol_core
xload outp outn papavol_spec_load

* the floor: code 0000 selected by hand, ideal amplifier
vhi hi 0 {vdd}
xsp inp ion tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 vss papavol_string
xsn inn iop tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 vss papavol_string
xtp tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 ion hi lo lo lo lo lo lo lo lo lo ivip vdd vss papavol_tapsel
xtn tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 iop hi lo lo lo lo lo lo lo lo lo ivin vdd vss papavol_tapsel
xid ivip ivin iop ion vdd vss thd_ideal_amp
ril iop ion 10k
cil iop ion 20p

.control
set num_threads=1
* linear solver KLU
option klu
save outp outn iop ion
tran 0.25u 3m 1m 0.25u
linearize outp outn iop ion
let n = length(time)
let t = time[0,n-2]
let ph = 2*pi*1e3*(t - t[0])
let vd = v(outp)[0,n-2] - v(outn)[0,n-2]
let vi = v(iop)[0,n-2] - v(ion)[0,n-2]
let h = vector(9)
let hx = vector(9)
let k = 1
while k < 10
  let c = cos(k*ph)
  let s = sin(k*ph)
  let h[k-1] = 2*sqrt(mean(vd*c)^2 + mean(vd*s)^2)
  let hx[k-1] = 2*sqrt(mean(vi*c)^2 + mean(vi*s)^2)
  let k = k + 1
end
let p = 0
let pi2 = 0
let k = 1
while k < 9
  let p = p + h[k]^2
  let pi2 = pi2 + hx[k]^2
  let k = k + 1
end
let thd_db = 10*log10(p)/1 - 20*log10(h[0])
let thd_floor_db = 10*log10(pi2) - 20*log10(hx[0])
let fund_vpp = 2*h[0]
let h2_db = 20*log10(h[1]/h[0])
let h3_db = 20*log10(h[2]/h[0])
echo "thd_db = $&thd_db"
echo "thd_floor_db = $&thd_floor_db"
echo "out_vpp = $&fund_vpp"
echo "h2_db = $&h2_db"
echo "h3_db = $&h3_db"
.endc
.end
