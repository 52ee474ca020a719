Papavol loop: small-step overshoot of the closed loop at every code and in mute (papavol_core)
* Project figure for review R5 (stability at every code and in mute). A differential current step is
* injected into the amplifier inputs VIP and VIN (the tap side of the loop), sized per code so that
* the differential output moves by about 20 mV; the loop's poles set the overshoot. Load: 20 pF
* differential plus 20 pF from each output to VSS, with 10 kOhm between the outputs; source common
* mode VDD/2. Overshoot = (peak - final) / final of the output step, in %. A two-pole loop with 60
* degrees of phase margin overshoots 8.8%: overshoot_max_pct of at most 8.8 stands for 60 degrees.
.include ../spice/papavol_core.spice

vdd vdd 0 {vdd}
vss vss 0 0
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
rl outp outn 10k
cl outp outn 20p
clp outp 0 20p
cln outn 0 20p
vpd pd 0 0
vshort short 0 0
vmute mute 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xdut inp inn outp outn vdd vss pd c3 c2 c1 c0 mute short bok papavol_core
* the step: vst rises from 0 to 1 at 2 us; vsc is the current per side, set for each code
vst st 0 pwl(0 0 2u 0 2.002u 1)
vsc sc 0 1e-7
binp 0 xdut.vip i = v(st)*v(sc)
binn xdut.vin 0 i = v(st)*v(sc)

.control
set num_threads=1
let vh = @vdd[dc]
compose b3 values 0 0 0 0 0 0 0 0 1 0
compose b2 values 0 0 0 0 1 1 1 1 0 0
compose b1 values 0 0 1 1 0 0 1 1 0 0
compose b0 values 0 1 0 1 0 1 0 1 0 0
compose mu values 0 0 0 0 0 0 0 0 0 1
* Rf of each code, plus about 3 kOhm of switch: 10 mV per side
compose rf values 200.4k 166.2k 133.8k 105k 80.4k 60.6k 45k 33k 24k 0
let ov = vector(10)
let k = 0
while k < 10
  alter vc3 dc = vh*const.b3[k]
  alter vc2 dc = vh*const.b2[k]
  alter vc1 dc = vh*const.b1[k]
  alter vc0 dc = vh*const.b0[k]
  alter vmute dc = vh*const.mu[k]
  alter vsc dc = 10m/(const.rf[k] + 3k)
  save outp outn
  tran 2n 10u 1u 2n
  let vd = v(outp) - v(outn)
  meas tran v0 avg vd from=1.5u to=2u
  meas tran v1 avg vd from=9.5u to=10u
  let y = (vd - v0)/(v1 - v0)
  let const.ov[k] = 100*(vecmax(y) - 1)
  let o = const.ov[k]
  let dv = 1000*(v1 - v0)
  echo "ov$&k = $&o"
  echo "step_mv_$&k = $&dv"
  let k = k + 1
end
let overshoot_max_pct = vecmax(const.ov)
echo "overshoot_max_pct = $&overshoot_max_pct"
.endc
.end
