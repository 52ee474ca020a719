Papavol loop: step response and common-mode margin (papavol_core)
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

* step sources, rising at 1 us
* vsc sets the differential current into VIP and VIN per side, sized per code for about 20 mV of
* differential output; vcs sets the common-mode current into the VDD/2 reference of the CMFB.
vst st 0 pwl(0 0 1u 0 1.002u 1)
vsc sc 0 0
vcs cs 0 0
binp 0 xdut.vip i = v(st)*v(sc)
binn xdut.vin 0 i = v(st)*v(sc)
* In mute the inputs reach the outputs through the SEL9 switches alone, so the step current is drawn
* back out of the outputs (vmu = 1): the switches carry it as a series voltage step and the outputs
* show the loop's response alone.
vmu mu9 0 0
bcop 0 outp i = v(st)*v(sc)*v(mu9)
bcon outn 0 i = v(st)*v(sc)*v(mu9)
bcm 0 xdut.xamp.vcmref i = v(st)*v(cs)
icm 0 xdut.xamp.vcmref dc 0 ac 1

* operating-point seeds, set in the control section from the end of a power-up transient
.param seed_a_n={vdd/2} seed_a_p={vdd/2} seed_b_n={vdd/2} seed_b_p={vdd/2} seed_cmc={vdd/2}
+ seed_cmd={vdd/2} seed_cmn={vdd/2} seed_cms={vdd/2} seed_fb_n={vdd/2} seed_fb_p={vdd/2}
+ seed_ft_n={vdd/2} seed_ft_p={vdd/2} seed_ncn={vdd/2} seed_ncx={vdd/2} seed_nms={vdd/2}
+ seed_nms0={vdd/2} seed_nmsc={vdd/2} seed_nsb={vdd/2} seed_nsw={vdd/2} seed_nsx={vdd/2} seed_pcp={vdd/2}
+ seed_pcx={vdd/2} seed_pfb={vdd/2} seed_pfs={vdd/2} seed_pfx={vdd/2} seed_pms={vdd/2} seed_pms0={vdd/2}
+ seed_pmsc={vdd/2} seed_psw={vdd/2} seed_rn1={vdd/2} seed_rp1={vdd/2} seed_sn1={vdd/2} seed_sn2={vdd/2}
+ seed_sp1={vdd/2} seed_sp2={vdd/2} seed_tcs={vdd/2} seed_tn={vdd/2} seed_tp={vdd/2} seed_vabn={vdd/2}
+ seed_vabp={vdd/2} seed_vcmref={vdd/2} seed_vcn={vdd/2} seed_vcp={vdd/2} seed_vpf={vdd/2}
+ seed_vrn={vdd/2} seed_vrp={vdd/2} seed_x1={vdd/2} seed_y1={vdd/2} seed_vip={vdd/2} seed_vin={vdd/2}
+ seed_ibn={vdd/2} seed_ibp={vdd/2} seed_outp={vdd/2} seed_outn={vdd/2}
.nodeset v(xdut.xamp.a_n)={seed_a_n} v(xdut.xamp.a_p)={seed_a_p} v(xdut.xamp.b_n)={seed_b_n}
+ v(xdut.xamp.b_p)={seed_b_p} v(xdut.xamp.cmc)={seed_cmc} v(xdut.xamp.cmd)={seed_cmd}
+ v(xdut.xamp.cmn)={seed_cmn} v(xdut.xamp.cms)={seed_cms} v(xdut.xamp.fb_n)={seed_fb_n}
+ v(xdut.xamp.fb_p)={seed_fb_p} v(xdut.xamp.ft_n)={seed_ft_n} v(xdut.xamp.ft_p)={seed_ft_p}
+ v(xdut.xamp.ncn)={seed_ncn} v(xdut.xamp.ncx)={seed_ncx} v(xdut.xamp.nms)={seed_nms}
+ v(xdut.xamp.nms0)={seed_nms0} v(xdut.xamp.nmsc)={seed_nmsc} v(xdut.xamp.nsb)={seed_nsb}
+ v(xdut.xamp.nsw)={seed_nsw} v(xdut.xamp.nsx)={seed_nsx} v(xdut.xamp.pcp)={seed_pcp}
+ v(xdut.xamp.pcx)={seed_pcx} v(xdut.xamp.pfb)={seed_pfb} v(xdut.xamp.pfs)={seed_pfs}
+ v(xdut.xamp.pfx)={seed_pfx} v(xdut.xamp.pms)={seed_pms} v(xdut.xamp.pms0)={seed_pms0}
+ v(xdut.xamp.pmsc)={seed_pmsc} v(xdut.xamp.psw)={seed_psw} v(xdut.xamp.rn1)={seed_rn1}
+ v(xdut.xamp.rp1)={seed_rp1} v(xdut.xamp.sn1)={seed_sn1} v(xdut.xamp.sn2)={seed_sn2}
+ v(xdut.xamp.sp1)={seed_sp1} v(xdut.xamp.sp2)={seed_sp2} v(xdut.xamp.tcs)={seed_tcs}
+ v(xdut.xamp.tn)={seed_tn} v(xdut.xamp.tp)={seed_tp} v(xdut.xamp.vabn)={seed_vabn}
+ v(xdut.xamp.vabp)={seed_vabp} v(xdut.xamp.vcmref)={seed_vcmref} v(xdut.xamp.vcn)={seed_vcn}
+ v(xdut.xamp.vcp)={seed_vcp} v(xdut.xamp.vpf)={seed_vpf} v(xdut.xamp.vrn)={seed_vrn}
+ v(xdut.xamp.vrp)={seed_vrp} v(xdut.xamp.x1)={seed_x1} v(xdut.xamp.y1)={seed_y1} v(xdut.vip)={seed_vip}
+ v(xdut.vin)={seed_vin} v(xdut.ibn)={seed_ibn} v(xdut.ibp)={seed_ibp} v(outp)={seed_outp}
+ v(outn)={seed_outn}

.control
set num_threads=1
option klu
* A failed operating point must void the run: stop after source stepping, with no transient fallback.
optran 1 1 1 0 10u 0

* seed the operating points
* Newton does not converge on this core from ngspice's cold start, and gmin stepping often fails too, so
* every node of the amplifier is seeded from the end of a power-up transient (uic) and each operating
* point below is then found by Newton from there.
tran 20n 20u 0 100n uic
foreach n a_n a_p b_n b_p ft_n ft_p fb_n fb_p vcp vcn nsb nsx pfb pfs pfx vpf vabn vabp x1 y1
  let x = v(xdut.xamp.$n)
  let x = x[length(x)-1]
  alterparam seed_$n = $&x
end
foreach n tp tn sp1 sp2 sn1 sn2 psw nsw pcp pcx ncn ncx pms pms0 pmsc nms nms0 nmsc vrn vrp rn1 rp1
  let x = v(xdut.xamp.$n)
  let x = x[length(x)-1]
  alterparam seed_$n = $&x
end
foreach n cms cmd cmn cmc tcs vcmref
  let x = v(xdut.xamp.$n)
  let x = x[length(x)-1]
  alterparam seed_$n = $&x
end
foreach n vip vin ibn ibp
  let x = v(xdut.$n)
  let x = x[length(x)-1]
  alterparam seed_$n = $&x
end
foreach n outp outn
  let x = v($n)
  let x = x[length(x)-1]
  alterparam seed_$n = $&x
end
destroy all
reset

* operating-point options, again on the reset circuit
* Nodes of a current switch that is off carry only leakage: 10 pA/V to ground (rshunt) gives them a
* conductance Newton can settle.
optran 1 1 1 0 10u 0
option klu itl1=1000 rshunt=1e11

* Steps are at most 5 ns: in mute at tt the differential overshoot reads 5.35% with 2 ns steps, 5.64%
* with 5 ns and 9.12% with 20 ns. Settled values are read 4.5 to 5 us after the step.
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
let failed = 0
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

* differential step, not with SHORT closed (the short holds the differential output)
  if k < 10
    alter vsc dc = 10m/(const.rf[k] + 3k)
    alter vcs dc = 0
    tran 2n 6u 0.5u 5n
    if $sim_status > 0
      let failed = failed + 1
      echo "loop: no operating point for the differential step at $&k"
    else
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
  end

* common-mode step: 40 nA into the reference node
  alter vsc dc = 0
  alter vcs dc = 40n
  tran 2n 6u 0.5u 5n
  if $sim_status > 0
    let failed = failed + 1
    echo "loop: no operating point for the common-mode step at $&k"
  else
    let vc = (v(outp) + v(outn))/2
    meas tran c0 avg vc from=0.5u to=1u
    meas tran c1 avg vc from=5.5u to=6u
    let yc = (vc - c0)/(c1 - c0)
    let const.cov[k] = 100*(vecmax(yc) - 1)
    let o = const.cov[k]
    let dv = 1000*(c1 - c0)
    echo "cm_ov$&k = $&o"
    echo "cm_step_mv_$&k = $&dv"
  end

* common-mode loop gain from the closed-loop reference response
* With H the output common mode over the reference voltage, the loop senses the output common mode
* directly, so L = H/(1 - H); the margin is 180 + arg(L) where |L| = 1.
  alter vcs dc = 0
  ac dec 20 1k 200meg
  if $sim_status > 0
    let failed = failed + 1
    echo "loop: no operating point for the common-mode margin at $&k"
  else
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
  end
  let k = k + 1
end

* overshoot = (peak - final)/final in %; a two-pole loop with 60 degrees of margin overshoots 8.8%
if failed > 0
  echo "loop: $&failed operating points did not converge, no figures"
else
  let overshoot_max_pct = vecmax(const.ov)
  let cm_overshoot_max_pct = vecmax(const.cov)
  let cm_pm_min_deg = vecmin(const.cpm)
  echo "overshoot_max_pct = $&overshoot_max_pct"
  echo "cm_overshoot_max_pct = $&cm_overshoot_max_pct"
  echo "cm_pm_min_deg = $&cm_pm_min_deg"
end
.endc
.end
