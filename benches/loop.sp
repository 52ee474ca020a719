Papavol loop: small steps of the differential and common-mode loops at every code and in mute (papavol_core)
* Differential step (review R5): a differential current step into the amplifier inputs VIP and VIN, sized
* per code so that the differential output moves by about 20 mV. In mute the inputs reach the outputs
* through the SEL9 switches alone (0.6 to 2 kOhm), so the same current would also drive the outputs
* directly, comparable to the loop's own response; there the bench draws the step current back out of the
* output each input's switch reaches (bcop, bcon), so that the switch carries it as a series voltage step
* in the unity-gain loop and the output shows the loop's response alone. Common-mode step (review R15): a current
* step into the amplifier's VDD/2 reference node (xamp.vcmref, the reference of its common-mode loop),
* which moves the reference by about 10 mV; at every code, in mute, and in mute with SHORT closed. Load:
* 20 pF from each output to VSS and 10 kOhm || 20 pF between them; source VDD/2 through 100 Ohm per
* side. Overshoot = (peak - final)/final of the step, in %: a two-pole loop with 60 degrees of phase
* margin overshoots 8.8%. Common-mode phase margin: .ac with the same reference current; with H the
* output common mode over the reference voltage, the common-mode loop gain is L = H/(1 - H) (unity
* feedback: the loop senses the output common mode directly); the margin is 180 + arg(L) where |L| = 1.
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vsrc src 0 {vdd/2}
xsrc src src inp inn papavol_source
xload outp outn 0 papavol_load
vpd pd 0 0
vshort short 0 0
vmute mute 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xdut inp inn outp outn vdd vss pd c3 c2 c1 c0 mute short bok papavol_core
* the steps rise at 1 us; vsc sets the differential current per side, vcs the common-mode current
vst st 0 pwl(0 0 1u 0 1.002u 1)
vsc sc 0 0
vcs cs 0 0
binp 0 xdut.vip i = v(st)*v(sc)
binn xdut.vin 0 i = v(st)*v(sc)
* in mute only (vmu = 1): the switch currents leave at the outputs, none drives them
vmu mu9 0 0
bcop 0 outp i = v(st)*v(sc)*v(mu9)
bcon outn 0 i = v(st)*v(sc)*v(mu9)
bcm 0 xdut.xamp.vcmref i = v(st)*v(cs)
icm 0 xdut.xamp.vcmref dc 0 ac 1

.control
set num_threads=1
* linear solver KLU (design notes, fourth round)
option klu
* steps of at most 5 ns: in mute at tt the differential overshoot reads 5.35% with 2 ns steps, 5.64%
* with 5 ns, 9.12% with 20 ns; read 4.5 to 5 us after the step, within 0.004% of the figures read
* 7.5 to 8 us after it (design notes, fifth round)
let vh = @vdd[dc]
* codes 0000..1000, mute, mute with SHORT closed
compose b3 values 0 0 0 0 0 0 0 0 1 0 0
compose b2 values 0 0 0 0 1 1 1 1 0 0 0
compose b1 values 0 0 1 1 0 0 1 1 0 0 0
compose b0 values 0 1 0 1 0 1 0 1 0 0 0
compose mu values 0 0 0 0 0 0 0 0 0 1 1
compose sh values 0 0 0 0 0 0 0 0 0 0 1
* Rf of each code, plus about 3 kOhm of switch: 10 mV per side
compose rf values 200.4k 166.2k 133.8k 105k 80.4k 60.6k 45k 33k 24k 0 0
let ov = vector(10)
let cov = vector(11)
let cpm = vector(11)
let k = 0
while k < 11
  alter vc3 dc = vh*const.b3[k]
  alter vc2 dc = vh*const.b2[k]
  alter vc1 dc = vh*const.b1[k]
  alter vc0 dc = vh*const.b0[k]
  alter vmute dc = vh*const.mu[k]
  alter vshort dc = vh*const.sh[k]
  alter vmu dc = const.mu[k]
  save outp outn xdut.xamp.vcmref
* differential step (not with SHORT closed: the short holds the differential output)
  if k < 10
    alter vsc dc = 10m/(const.rf[k] + 3k)
    alter vcs dc = 0
    tran 2n 6u 0.5u 5n
    let vd = v(outp) - v(outn)
    meas tran v0 avg vd from=0.5u to=1u
    meas tran v1 avg vd from=5.5u to=6u
    let y = (vd - v0)/(v1 - v0)
    let const.ov[k] = 100*(vecmax(y) - 1)
    let o = const.ov[k]
    let dv = 1000*(v1 - v0)
    echo "ov$&k = $&o"
    echo "step_mv_$&k = $&dv"
  end
* common-mode step: 40 nA into the reference node
  alter vsc dc = 0
  alter vcs dc = 40n
  tran 2n 6u 0.5u 5n
  let vc = (v(outp) + v(outn))/2
  meas tran c0 avg vc from=0.5u to=1u
  meas tran c1 avg vc from=5.5u to=6u
  let yc = (vc - c0)/(c1 - c0)
  let const.cov[k] = 100*(vecmax(yc) - 1)
  let o = const.cov[k]
  let dv = 1000*(c1 - c0)
  echo "cm_ov$&k = $&o"
  echo "cm_step_mv_$&k = $&dv"
* common-mode loop gain from the closed-loop reference response
  alter vcs dc = 0
  ac dec 20 1k 200meg
  let h = ((v(outp) + v(outn))/2)/v(xdut.xamp.vcmref)
  let lg = h/(1 - h)
  let lgdb = db(lg)
  let lph = 180/pi*unwrap(cph(lg))
  meas ac fc when lgdb=0 fall=last
  meas ac phc find lph at=fc
  let pmr = 180 + phc
  while pmr > 180
    let pmr = pmr - 360
  end
  while pmr < -180
    let pmr = pmr + 360
  end
  let const.cpm[k] = pmr
  let p = const.cpm[k]
  let fcm = fc/1e6
  echo "cm_pm$&k = $&p"
  echo "cm_fc_mhz_$&k = $&fcm"
  let k = k + 1
end
let overshoot_max_pct = vecmax(const.ov)
let cm_overshoot_max_pct = vecmax(const.cov)
let cm_pm_min_deg = vecmin(const.cpm)
echo "overshoot_max_pct = $&overshoot_max_pct"
echo "cm_overshoot_max_pct = $&cm_overshoot_max_pct"
echo "cm_pm_min_deg = $&cm_pm_min_deg"
.endc
.end
