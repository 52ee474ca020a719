Papavol gains: the 1 kHz gain of every code and the step error (papavol_core)
* Specification row step error; one circuit, one mismatch draw, the code changed with alter. Mute is the
* mute bench's.
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
* source: common mode VDD/2, 1 V differential AC (0.5 V on each input, in antiphase), 100 Ohm per side
vinp sp 0 dc {vdd/2} ac 0.5
vinn sn 0 dc {vdd/2} ac 0.5 180
xsrc sp sn inp inn papavol_source
* load: 10 kOhm || 20 pF between the outputs, 20 pF from each to VSS
xload outp outn 0 papavol_load
vpd pd 0 0
vshort short 0 0
vmute mute 0 0
* code 0000 for the operating points; in the seed transient, codes 0000 to 1000 from 16 us, 2 us each
vc3 c3 0 dc 0 pwl(0 0 30u 0 30.01u {vdd})
vc2 c2 0 dc 0 pwl(0 0 22u 0 22.01u {vdd} 30u {vdd} 30.01u 0)
vc1 c1 0 dc 0 pwl(0 0 18u 0 18.01u {vdd} 22u {vdd} 22.01u 0 26u 0 26.01u {vdd} 30u {vdd} 30.01u 0)
vc0 c0 0 dc 0 pwl(0 0 16u 0 16.01u {vdd} 18u {vdd} 18.01u 0 20u 0 20.01u {vdd} 22u {vdd} 22.01u 0 24u 0
+ 24.01u {vdd} 26u {vdd} 26.01u 0 28u 0 28.01u {vdd} 30u {vdd} 30.01u 0)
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
* operating-point options, set again on each reset circuit below
* A failed operating point must void the run: stop after source stepping, with no transient fallback.
* Nodes of a current switch that is off carry only leakage: 10 pA/V to ground (rshunt) gives them a
* conductance Newton can settle, and moves no gain by more than 2e-6 dB.
optran 1 1 1 0 10u 0

* seed the operating points
* Newton does not converge on this core from ngspice's cold start, and gmin stepping often fails too, so
* every node of the amplifier is seeded, code by code, from one transient (power-up at code 0000, then
* each code for 2 us), and each operating point below is then found by Newton from its own seed.
set amp = ( a_n a_p b_n b_p ft_n ft_p fb_n fb_p vcp vcn nsb nsx pfb pfs pfx vpf vabn vabp x1 y1 )
set amp = ( $amp tp tn sp1 sp2 sn1 sn2 psw nsw pcp pcx ncn ncx pms pms0 pmsc nms nms0 nmsc vrn vrp rn1 rp1 )
set amp = ( $amp cms cmd cmn cmc tcs vcmref )
set core = ( vip vin ibn ibp )
foreach n $amp $core outp outn
  let s_$n = vector(9)
end
tran 20n 32u 0 100n uic
let k = 0
while k < 9
* the last point before the end of code k's window
  let t = 16e-6 + 2e-6*k - 0.05e-6
  let idx = length(time)*mean(time le t) - 1
  foreach n $amp
    let x = v(xdut.xamp.$n)
    let const.s_$n[k] = x[idx]
  end
  foreach n $core
    let x = v(xdut.$n)
    let const.s_$n[k] = x[idx]
  end
  foreach n outp outn
    let x = v($n)
    let const.s_$n[k] = x[idx]
  end
  let k = k + 1
end
destroy all

let vh = @vdd[dc]
compose b3 values 0 0 0 0 0 0 0 0 1
compose b2 values 0 0 0 0 1 1 1 1 0
compose b1 values 0 0 1 1 0 0 1 1 0
compose b0 values 0 1 0 1 0 1 0 1 0
let g = vector(9)
let failed = 0
let k = 0
while k < 9
  foreach n $amp $core outp outn
    let x = const.s_$n[k]
    alterparam seed_$n = $&x
  end
  reset
  optran 1 1 1 0 10u 0
  option klu itl1=2000 rshunt=1e11
  alter vc3 dc = vh*const.b3[k]
  alter vc2 dc = vh*const.b2[k]
  alter vc1 dc = vh*const.b1[k]
  alter vc0 dc = vh*const.b0[k]
  ac lin 1 1k 1k
  if $sim_status > 0
    let failed = failed + 1
    echo "gains: no operating point at code $&k"
  else
    let const.g[k] = db(v(outp) - v(outn))
    let gk = const.g[k]
    echo "g$&k = $&gk"
  end
  let k = k + 1
end
let se = 0
let k = 0
while k < 8
  let e = abs(const.g[k] - const.g[k+1] - 3)
  if e > se
    let se = e
  end
  let k = k + 1
end
echo "| code | gain, dB | step to next, dB | step error, dB |"
let k = 0
while k < 9
  let gk = const.g[k]
  if k < 8
    let st = const.g[k] - const.g[k+1]
    let er = abs(st - 3)
    echo "| $&k | $&gk | $&st | $&er |"
  else
    echo "| $&k | $&gk | | |"
  end
  let k = k + 1
end
if failed > 0
  echo "gains: $&failed operating points did not converge, no step error"
else
  echo "step_error_db = $&se"
end
.endc
.end
