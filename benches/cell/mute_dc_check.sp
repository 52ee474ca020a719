Papavol mute at DC: 1 Hz response against two operating points (papavol_core)
* The mute bench's DC figure is the small-signal response at 1 Hz. This deck checks it at each mute
* configuration against the large-signal route: two operating points with the source differential at
* +d and -d (d = 50 mV), attenuation = -20 log10 |(Vout,d(+d) - Vout,d(-d)) / 2d|. The difference
* cancels the amplifier's own output offset. Figures: the least attenuation by each route and their
* largest difference, in dB.
.include ../../spice/papavol_core.spice
.include ../harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 {vdd/2}
vd dif 0 dc 0 ac 1
esp sp cm dif 0 0.5
esn sn cm dif 0 -0.5
xsrc sp sn inp inn papavol_source
xload outp outn 0 papavol_load
vpd pd 0 0
vshort short 0 0
vmute mute 0 0
vc3 c3 0 {vdd}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 {vdd}
xdut inp inn outp outn vdd vss pd c3 c2 c1 c0 mute short bok papavol_core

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

let vh = @vdd[dc]
let dsrc = 0.05
* 1001..1111, then 0000 with MUTE high
compose b3 values 1 1 1 1 1 1 1 0
compose b2 values 0 0 0 1 1 1 1 0
compose b1 values 0 1 1 0 0 1 1 0
compose b0 values 1 0 1 0 1 0 1 0
compose mu values 0 0 0 0 0 0 0 1
let aac = vector(8)
let aop = vector(8)
let failed = 0
let k = 0
while k < 8
  alter vc3 dc = vh*const.b3[k]
  alter vc2 dc = vh*const.b2[k]
  alter vc1 dc = vh*const.b1[k]
  alter vc0 dc = vh*const.b0[k]
  alter vmute dc = vh*const.mu[k]

* small signal at 1 Hz
  alter vd dc = 0
  ac lin 1 1 1
  if $sim_status > 0
    let failed = failed + 1
  else
    let const.aac[k] = -db(v(outp) - v(outn))
  end

* operating points at +d and -d
  alter vd dc = const.dsrc
  op
  if $sim_status > 0
    let failed = failed + 1
  else
    let vod = 1e9*(v(outp) - v(outn))
    set vplus = "$&vod"
  end
  alter vd dc = -const.dsrc
  op
  if $sim_status > 0
    let failed = failed + 1
  else
    let vod = 1e9*(v(outp) - v(outn))
    set vminus = "$&vod"
  end
* the points' plots differ, so their outputs (in nV) are carried in variables
  let const.aop[k] = -db(abs(($vplus) - ($vminus))/(2e9*const.dsrc))
  let a = const.aac[k]
  let b = const.aop[k]
  echo "mute_1hz_db_$&k = $&a"
  echo "mute_op_db_$&k = $&b"
  let k = k + 1
end
if failed > 0
  echo "mute_dc_check: $&failed operating points did not converge, no figure"
else
  let atten_1hz_min_db = vecmin(const.aac)
  let atten_op_min_db = vecmin(const.aop)
  let route_dev_db = vecmax(abs(const.aac - const.aop))
  echo "atten_1hz_min_db = $&atten_1hz_min_db"
  echo "atten_op_min_db = $&atten_op_min_db"
  echo "route_dev_db = $&route_dev_db"
end
.endc
.end
