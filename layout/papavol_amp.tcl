# papavol_amp layout

# ---- sizes: name, kind, W, L (um, as in the schematic), units, fingers a unit, then the nets ----
# MOS (n, nlvt, p, plvt): drain gate source body. res (res_high_po; L the whole length, cut into units of equal
# length): end end. cap (cap_mim_m3_1): top plate, bottom plate.
set sizes {
  # input stage and its current switches
  MPT     p     12    2    1  2  TP IBP VDD VDD
  RDP1    res   2.85  18   1  -  SP1 TP
  RDP2    res   2.85  18   1  -  SP2 TP
  MP1     plvt  70    0.5  10 2  FB_P VIP SP1 TP
  MP2     plvt  70    0.5  10 2  FB_N VIN SP2 TP
  MN1     nlvt  16    8    2  1  FT_P VIP SN1 TN
  MN2     nlvt  16    8    2  1  FT_N VIN SN2 TN
  RDN1    res   2.85  18   1  -  TN SN1
  RDN2    res   2.85  18   1  -  TN SN2
  MNT     n     36    2    3  2  TN IBN VSS VSS
  MPLIM   p     48    2    4  2  PMS IBP VDD VDD
  MPM1    p     36    2    3  2  TP PSW PMS VDD
  MSWN    nlvt  48    2    4  2  PSW VRN TN TN
  MPLIM0  p     48    2    4  2  PMS0 IBP VDD VDD
  MPM0    p     36    2    3  2  PSW PSW PMS0 VDD
  MPSW_PD p     1     0.5  1  1  PSW PDB VDD VDD
  MPLIMC  p     48    2    4  2  PMSC IBP VDD VDD
  MPCN    p     36    2    3  2  NCN PSW PMSC VDD
  MNCD    n     12    2    2  1  NCX NCN VSS VSS
  MNCDK   n     12    1    1  2  NCN VCN NCX VSS
  MNCN_P  n     12    2    2  1  FB_P NCN VSS VSS
  MNCN_N  n     12    2    2  1  FB_N NCN VSS VSS
  MNCN_PD n     1     0.5  1  1  NCN PD VSS VSS
  MPRN    p     3     2    1  1  VRN IBP VDD VDD
  MNRN    nlvt  4     2    1  1  RN1 RN1 VSS VSS
  RRN     res   0.35  69   3  -  RN1 VRN
  MSWP    plvt  40    0.5  4  2  NSW VRP TP TP
  MNM1    n     54    2    6  2  TN NSW NMS VSS
  MNLIM   n     144   2    12 2  NMS IBN VSS VSS
  MNSW_PD n     1     0.5  1  1  NSW PD VSS VSS
  MNBL    n     0.42  6    1  1  PSW IBN VSS VSS
  MPBL    p     0.42  16   1  1  NSW IBP VDD VDD
  MNM0    n     6     2    1  1  NSW NSW NMS0 VSS
  MNLIM0  n     16    2    2  2  NMS0 IBN VSS VSS
  MPCD    p     8     2    2  1  PCX PCP VDD VDD
  MPCDK   plvt  8     1    1  2  PCP VCP PCX VDD
  MNCP    n     6     2    1  1  PCP NSW NMSC VSS
  MNLIMC  n     16    2    2  2  NMSC IBN VSS VSS
  MPCP_P  p     40    2    4  2  FT_P PCP VDD VDD
  MPCP_N  p     40    2    4  2  FT_N PCP VDD VDD
  MPCP_PD p     1     0.5  1  1  PCP PDB VDD VDD
  MPRP    plvt  1     0.5  1  1  RP1 RP1 VDD VDD
  RRP     res   0.35  50   2  -  VRP RP1
  MNRP    n     3     2    1  1  VRP IBN VSS VSS
  # summing (folded cascode)
  MPSF_P  p     24    4    2  2  FT_P VPF VDD VDD
  MPSF_N  p     24    4    2  2  FT_N VPF VDD VDD
  MPSC_P  p     3     2    2  1  FT_P CMC VDD VDD
  MPSC_N  p     3     2    2  1  FT_N CMC VDD VDD
  MPK_P   plvt  80    1    4  2  A_P VCP FT_P VDD
  MPK_N   plvt  80    1    4  2  A_N VCP FT_N VDD
  MNK_P   n     20    1    2  2  B_P VCN FB_P VSS
  MNK_N   n     20    1    2  2  B_N VCN FB_N VSS
  MNS_P   n     24    8    2  2  FB_P NSB VSS VSS
  MNS_N   n     24    8    2  2  FB_N NSB VSS VSS
  CCT_P   cap   33    33   -  -  OUTP FT_P
  CCT_N   cap   33    33   -  -  OUTN FT_N
  CCB_P   cap   33    33   -  -  OUTP FB_P
  CCB_N   cap   33    33   -  -  OUTN FB_N
  # output stage with its class-AB control, Cf, SHORT
  MPAB_P  plvt  12    1    1  2  B_P VABP A_P A_P
  MPAB_N  plvt  12    1    1  2  B_N VABP A_N A_N
  MNAB_P  nlvt  3     0.5  1  1  A_P VABN B_P B_P
  MNAB_N  nlvt  3     0.5  1  1  A_N VABN B_N B_N
  MPO_P   plvt  48    1    4  2  OUTP A_P VDD VDD
  MPO_N   plvt  48    1    4  2  OUTN A_N VDD VDD
  MNO_P   nlvt  16    0.5  2  2  OUTP B_P VSS VSS
  MNO_N   nlvt  16    0.5  2  2  OUTN B_N VSS VSS
  MA_PD_P p     1     0.5  1  1  A_P PDB VDD VDD
  MA_PD_N p     1     0.5  1  1  A_N PDB VDD VDD
  MB_PD_P n     1     0.5  1  1  B_P PD VSS VSS
  MB_PD_N n     1     0.5  1  1  B_N PD VSS VSS
  MPD1    plvt  3.3   1    1  1  X1 X1 VDD VDD
  MPD2    plvt  9     1    1  1  VABP VABP X1 X1
  MABS_N  n     6     2    1  1  VABP IBN VSS VSS
  MABP_PD p     1     0.5  1  1  VABP PDB VDD VDD
  MND1    nlvt  1.4   0.5  1  1  Y1 Y1 VSS VSS
  MND2    nlvt  2.8   0.5  1  1  VABN VABN Y1 Y1
  MABS_P  p     6     2    1  1  VABN IBP VDD VDD
  MABN_PD n     1     0.5  1  1  VABN PD VSS VSS
  MSH_N   nlvt  10    0.15 1  2  OUTP SHORT OUTN VSS
  MSH_P   plvt  20    0.35 2  2  OUTP SHB OUTN VDD
  MISH_P  p     1     0.5  1  1  SHB SHORT VDD VDD
  MISH_N  n     0.5   0.5  1  1  SHB SHORT VSS VSS
  CF_P    cap   27    27   -  -  OUTN VIP
  CF_N    cap   27    27   -  -  OUTP VIN
  # CMFB with its VDD/2 reference
  RCM_P   res   0.35  200  8  -  CMS OUTP
  RCM_N   res   0.35  200  8  -  CMS OUTN
  MCST    p     12    2    1  2  TCS IBP VDD VDD
  MCS1    plvt  20    0.35 2  2  CMD CMS TCS TCS
  MCN1    n     1     2    2  1  CMD CMD VSS VSS
  MCS2    plvt  20    0.35 2  2  CMN VCMREF TCS TCS
  MCN2    n     1     2    2  1  CMN CMN VSS VSS
  MCNF    n     2.6   2    1  1  CMN IBN VSS VSS
  MCD     p     3     2    2  1  CMC CMC VDD VDD
  MCX     n     2     2    1  1  CMC CMN VSS VSS
  MCMN_PD n     1     0.5  1  1  CMN PD VSS VSS
  MCMC_PD p     1     0.5  1  1  CMC PDB VDD VDD
  MPLAD   p     2     0.5  1  1  LT PD VDD VDD
  RLAD    res   0.35  1000 40 -  VSS LT
  # bias and power-down
  MNB     n     12    2    1  2  IBN IBN VSS VSS
  MNB_PD  n     1     0.5  1  1  IBN PD VSS VSS
  MPB     p     12    2    1  2  IBP IBP VDD VDD
  MPB_PD  p     1     0.5  1  1  IBP PDB VDD VDD
  MIPD_P  p     1     0.5  1  1  PDB PD VDD VDD
  MIPD_N  n     0.5   0.5  1  1  PDB PD VSS VSS
  MPNS    p     5.6   2    1  1  NSB IBP VDD VDD
  MNSK    n     6.67  1    1  1  NSB VCN NSX VSS
  MNSD    n     8     8    1  1  NSX NSB VSS VSS
  MNSB_PD n     1     0.5  1  1  NSB PD VSS VSS
  MPFD    p     16    4    1  2  PFX PFB VDD VDD
  MPFK    plvt  36    1    2  2  PFB VCP PFX VDD
  MNFSK   n     14    2    1  2  PFB VCN PFS VSS
  MNFS    n     14    2    1  2  PFS IBN VSS VSS
  MPFB_PD p     1     0.5  1  1  PFB PDB VDD VDD
  RF      res   0.35  50   2  -  VPF PFB
  CFF     cap   14    14   -  -  VDD VPF
  MPF_PD  p     1     0.5  1  1  VPF PDB VDD VDD
  MCPD    plvt  0.42  0.8  1  1  VCP VCP VDD VDD
  MNCPS   n     6     2    1  1  VCP IBN VSS VSS
  MCP_PD  p     1     0.5  1  1  VCP PDB VDD VDD
  MPCNS   p     6     2    1  1  VCN IBP VDD VDD
  MCND    n     0.42  2.6  1  1  VCN VCN VSS VSS
  MCN_PD  n     1     0.5  1  1  VCN PD VSS VSS
}
# Ends of a resistor cut into units that are nets of the schematic: end k lies between units k-1 and k.
set taps {RLAD {20 VCMREF}}

# ---- rows, bottom to top; in each, blocks left to right: kind (n: substrate NMOS, ni: NMOS in deep n-well,
# p: PMOS, res, cap) and units. NAME*k is k units of NAME; -NAME is a dummy unit shaped as NAME, every end on
# its body.
set rows {
  {cap {CFF CCT_P CCB_P CCT_N CCB_N CF_P CF_N}}
  {res {RCM_P RCM_N RF RDN1 RDN2 RDP1 RDP2 RRP RRN RLAD}
   ni {-MN1 MN1 MN2 MN2 MN1 -MN1 MSWN*4 MNAB_P MNAB_N MND2}}
  {n {-MCN1 MCN1 MCN2 MCN2 MCN1 -MCN1 MCNF MCX
      -MNS_P MNS_P MNS_N MNS_N MNS_P -MNS_P -MNCN_P MNCN_P MNCN_N MNCD MNCD MNCN_N MNCN_P -MNCN_P MNCDK
      -MNK_P MNK_P MNK_N MNK_N MNK_P -MNK_P MNO_P*2 MNO_N*2 MSH_N MNRN MND1}}
  {n {MNT*3 MNM0 MNM1*6 MNCP MNLIM0*2 MNLIM*12 MNLIMC*2 MNRP MNSW_PD MNB MNB_PD MIPD_N MISH_N MB_PD_P MB_PD_N
      MABN_PD MNCN_PD MCN_PD MNSB_PD MCMN_PD MABS_N MNCPS MCND MNFSK MNFS MNSK MNSD MNBL}}
  {p {-MCS1 MCS1 MCS2 MCS2 MCS1 -MCS1 MCST
      -MP1 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 MP1 MP2 MP2 MP1 -MP1 MSWP*4
      MPT MPRN MPB MPNS MPCNS MABS_P MPRP MCPD MSH_P*2 MPLAD
      -MPK_P MPK_P MPK_N MPK_N MPK_P MPK_P MPK_N MPK_N MPK_P -MPK_P MPO_P*4 MPO_N*4 MPAB_P MPAB_N MPD2 MPD1}}
  {p {-MPSC_P MPSC_P MPSC_N MCD MCD MPSC_N MPSC_P -MPSC_P -MPSF_P MPSF_P MPSF_N MPSF_N MPSF_P -MPSF_P
      MPFD MPFK*2 MPSW_PD MPCP_PD MA_PD_P MA_PD_N MABP_PD MISH_P MCMC_PD MPB_PD MIPD_P MPFB_PD MPF_PD MCP_PD MPBL}}
  {p {-MPCP_P MPCP_P MPCP_N MPCP_N MPCP_P MPCD MPCD MPCP_P MPCP_N MPCP_N MPCP_P -MPCP_P MPCDK
      MPM0*3 MPM1*3 MPCN*3 MPLIM0*4 MPLIM*4 MPLIMC*4}}
}
set ports {VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS}

# ---- drawing rules (um) ----
set track 0.7      ;# metal3 track pitch (0.4 wide)
set spine 0.7      ;# metal4 spine pitch (0.4 wide)
set unit_gap 0.3   ;# between units of one segment
set implant_gap 0.9 ;# between units of different threshold implants
set ring_inset 0.5 ;# from the devices to the inside of their tap ring
set ringw 0.41     ;# tap ring
set capgap 2.5     ;# between MIM capacitors
set respitch 1.0   ;# between resistor units
set blockgap 5.0   ;# between blocks of one row (deep n-well to n-well spacing is 4.5)

# ---- painting ----
snap internal
proc internal {v} { return [expr {round($v * 200.0)}] }
proc paint_box {layer x0 y0 x1 y1} {
    box values [internal $x0] [internal $y0] [internal $x1] [internal $y1]
    paint $layer
}
proc stub {side x y net} { lappend ::stubs($::row) [list $side $x $y $net] }
proc via1 {x y} {
    paint_box m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc ringbox {layer x0 y0 x1 y1 w} {
    paint_box $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    paint_box $layer $x0 [expr {$y1 - $w}] $x1 $y1
    paint_box $layer $x0 $y0 [expr {$x0 + $w}] $y1
    paint_box $layer [expr {$x1 - $w}] $y0 $x1 $y1
}
# A tap ring (psd or nsd) with its contacts and local interconnect; its net rises from its top-left corner.
proc tapring {type x0 y0 x1 y1 net} {
    set w $::ringw
    ringbox $type $x0 $y0 $x1 $y1 $w
    set c [expr {$type eq "psd" ? "psc" : "nsc"}]
    ringbox li [expr {$x0 + 0.04}] [expr {$y0 + 0.04}] [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] 0.33
    ringbox $c [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] 0.17
    set xc [expr {$x0 + $w / 2}]
    set yc [expr {$y1 - $w / 2}]
    paint_box mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
    via1 $xc $yc
    stub up $xc $yc $net
}

# One unit at x0: fingers nf (1: S G D, 2: S G D G S), diffusion from y 0 to wf. Returns its right edge.
proc unit {x0 model l wf nf d g s} {
    set n [string match n* $model]
    set diff [expr {$n ? "ndiff" : "pdiff"}]
    set dc [expr {$n ? "ndc" : "pdc"}]
    set fet [dict get {n nfet nlvt nfetlvt p pfet plvt pfetlvt} $model]
    set pitch [expr {max($l + 0.29, 0.5)}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x0 + 0.145 + $i * $pitch}] }
    set x1 [expr {[lindex $xs end] + 0.145}]
    paint_box $diff $x0 0 $x1 $wf
    set gx0 [expr {($pitch - $l) / 2}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {[lindex $xs $i] + $gx0}]
        paint_box poly $gx -0.385 [expr {$gx + $l}] [expr {$wf + 0.13}]
        paint_box $fet $gx 0 [expr {$gx + $l}] $wf
    }
    # gate: a poly bar under the fingers, contacted at its middle; the gate's stub goes down
    if {$nf == 2} {
        set xg [lindex $xs 1]
        paint_box poly [expr {[lindex $xs 0] + $gx0}] -0.715 [expr {[lindex $xs 2] - $gx0}] -0.385
    } else {
        set xg [expr {[lindex $xs 0] + $pitch / 2}]
        set hw [expr {max($l / 2, 0.165)}]
        paint_box poly [expr {$xg - $hw}] -0.715 [expr {$xg + $hw}] -0.385
    }
    paint_box li [expr {$xg - 0.165}] -0.65 [expr {$xg + 0.165}] -0.45
    paint_box pc [expr {$xg - 0.085}] -0.635 [expr {$xg + 0.085}] -0.465
    paint_box mcon [expr {$xg - 0.085}] -0.635 [expr {$xg + 0.085}] -0.465
    via1 $xg -0.55
    stub dn $xg -0.55 $g
    # sources and drains: contacted columns strapped in metal1, each rising from its top
    set yv [expr {$wf + 0.25}]
    foreach c $xs net [lrange [list $s $d $s] 0 $nf] {
        paint_box li [expr {$c - 0.085}] -0.02 [expr {$c + 0.085}] [expr {$wf + 0.02}]
        paint_box m1 [expr {$c - 0.115}] 0 [expr {$c + 0.115}] $yv
        paint_box $dc [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
        paint_box mcon [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
        via1 $c $yv
        stub up $c $yv $net
    }
    return $x1
}

# MOS units from x on, in segments of one body each, each segment inside its tap ring. Returns the box.
proc mosrow {x kind tokens} {
    set units {}
    foreach t $tokens {
        if {![regexp {^(\w+)\*(\d+)$} $t -> name k]} { set name $t; set k 1 }
        for {set i 0} {$i < $k} {incr i} { lappend units $name }
    }
    set list {}
    foreach u $units {
        set name [string trimleft $u -]
        lassign [dict get $::dev $name] model w l nu nf d g s b
        set wf [expr {round(double($w) / ($nu * $nf) * 200.0) / 200.0}]
        if {$u ne $name} { lassign [list $b $b $b] d g s } else { dict incr ::placed $name }
        lappend list [list $model $l $wf $nf $d $g $s $b]
    }
    set n [llength $list]
    set wmax 0
    foreach u $list { set wmax [expr {max($wmax, [lindex $u 2])}] }
    set y0 [expr {-0.715 - $::ring_inset - $::ringw}]
    set y1 [expr {$wmax + 0.41 + $::ring_inset + $::ringw}]
    set tap [expr {$kind eq "p" ? "nsd" : "psd"}]
    set seggap [dict get {n 0.6 ni 1.6 p 1.7} $kind]
    set xs $x
    set x [expr {$x + [dict get {n 0 ni 1.73 p 0.2} $kind]}]
    # segments: runs of units on one body
    set segs {}
    set i 0
    while {$i < $n} {
        set body [lindex $list $i end]
        set sx0 $x
        set x [expr {$x + $::ringw + $::ring_inset}]
        set last ""
        while {$i < $n && [lindex $list $i end] eq $body} {
            lassign [lindex $list $i] model l wf nf d g s b
            if {$last ne ""} {
                set x [expr {$x + ([string match *lvt $model] == [string match *lvt $last] ? $::unit_gap : $::implant_gap)}]
            }
            set x [unit $x $model $l $wf $nf $d $g $s]
            set last $model
            incr i
        }
        set x [expr {$x + $::ring_inset + $::ringw}]
        tapring $tap $sx0 $y0 $x $y1 $body
        if {$kind eq "p"} { paint_box nwell [expr {$sx0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}] }
        lappend segs [list $sx0 $x]
        set x [expr {$x + $seggap}]
    }
    set x [expr {$x - $seggap}]
    if {$kind eq "p"} { return [list $xs [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]] }
    if {$kind eq "n"} { return [list $xs $y0 $x $y1] }
    # ni: one deep n-well; its n-well ring (with a VDD tap) and strips between the segments isolate each p-well
    lassign [list [expr {$xs + 1.43}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]] hx0 hy0 hx1 hy1
    foreach a [lrange $segs 0 end-1] b [lrange $segs 1 end] {
        paint_box nwell [expr {[lindex $a 1] + 0.3}] $hy0 [expr {[lindex $b 0] - 0.3}] $hy1
    }
    paint_box dnwell [expr {$hx0 - 1.03}] [expr {$hy0 - 1.03}] [expr {$hx1 + 1.03}] [expr {$hy1 + 1.03}]
    ringbox nwell [expr {$hx0 - 1.43}] [expr {$hy0 - 1.43}] [expr {$hx1 + 1.43}] [expr {$hy1 + 1.43}] 1.43
    tapring nsd [expr {$hx0 - 0.71}] [expr {$hy0 - 0.71}] [expr {$hx1 + 0.71}] [expr {$hy1 + 0.71}] VDD
    return [list [expr {$hx0 - 1.43}] [expr {$hy0 - 1.43}] [expr {$hx1 + 1.43}] [expr {$hy1 + 1.43}]]
}

# A row of res_high_po units, each standing between its two heads, in a substrate ring. A resistor cut into
# units is a serpentine: neighbouring units are joined at their heads in metal1, and only its two ends and
# its taps rise on stubs.
proc resrow {x tokens} {
    set xs $x
    set x [expr {$x + $::ringw + 0.6}]
    set top 0
    foreach name $tokens {
        lassign [dict get $::dev $name] model w l nseg - a b
        dict incr ::placed $name
        set lb [expr {double($l) / $nseg - 0.16}]
        set m [expr {$w / 2 - 0.08}]
        for {set k 0} {$k < $nseg} {incr k} {
            set xc [expr {$x + $w / 2}]
            paint_box xpc [expr {$xc - $w / 2}] -2.16 [expr {$xc + $w / 2}] 0
            paint_box xhrpoly [expr {$xc - $w / 2}] 0 [expr {$xc + $w / 2}] $lb
            paint_box xpc [expr {$xc - $w / 2}] $lb [expr {$xc + $w / 2}] [expr {$lb + 2.16}]
            # ends k and k+1: end j lies at the top for odd j
            foreach j [list $k [expr {$k + 1}]] {
                set h0 [expr {$j % 2 ? $lb : -2.16}]
                paint_box m1 [expr {$xc - $m - 0.06}] [expr {$h0 + 0.025}] [expr {$xc + $m + 0.06}] [expr {$h0 + 2.135}]
                if {$j == $k && $k > 0} {
                    paint_box m1 [expr {$xc - $w - $::respitch}] [expr {$h0 + 0.6}] $xc [expr {$h0 + 1.6}]
                }
                set net [expr {$j == 0 ? $a : $j == $nseg ? $b : [dict exists $::taps $name $j] ? [dict get $::taps $name $j] : ""}]
                if {$net ne "" && ($j == $k || $j == $nseg)} {
                    set yv [expr {$j % 2 ? $lb + 2.46 : -2.46}]
                    paint_box m1 [expr {$xc - 0.115}] [expr {min($yv, $h0 + 1)}] [expr {$xc + 0.115}] [expr {max($yv, $h0 + 1)}]
                    via1 $xc $yv
                    stub [expr {$j % 2 ? "up" : "dn"}] $xc $yv $net
                }
                paint_box mcon [expr {$xc - $m}] [expr {$h0 + 0.085}] [expr {$xc + $m}] [expr {$h0 + 2.075}]
            }
            set top [expr {max($top, $lb + 2.16)}]
            set x [expr {$x + $w + $::respitch}]
        }
    }
    set x [expr {$x - $::respitch + 0.6 + $::ringw}]
    set y0 [expr {-2.62 - 0.6 - $::ringw}]
    set y1 [expr {$top + 0.46 + 0.6 + $::ringw}]
    tapring psd $xs $y0 $x $y1 VSS
    return [list $xs $y0 $x $y1]
}

# A row of MIM capacitors: bottom plate (metal3) out through a tab and a stub down, top plate (metal4) up.
proc caprow {x tokens} {
    set x [expr {$x + 0.2}]
    set xs $x
    set top 0
    foreach name $tokens {
        lassign [dict get $::dev $name] model w l - - t b
        dict incr ::placed $name
        set xc [expr {$x + $w / 2}]
        paint_box m3 [expr {$x - 0.2}] -0.2 [expr {$x + $w + 0.2}] [expr {$l + 0.2}]
        paint_box mimcap $x 0 [expr {$x + $w}] $l
        paint_box mimcc [expr {$x + 0.2}] 0.2 [expr {$x + $w - 0.2}] [expr {$l - 0.2}]
        paint_box m4 [expr {$x + 0.195}] 0.195 [expr {$x + $w - 0.195}] [expr {$l - 0.195}]
        # top plate: metal4 tab to a metal3 pad clear of the capacitor, then down to metal2
        paint_box m4 [expr {$xc - 0.3}] [expr {$l - 0.2}] [expr {$xc + 0.3}] [expr {$l + 2.0}]
        paint_box m3 [expr {$xc - 0.3}] [expr {$l + 1.4}] [expr {$xc + 0.3}] [expr {$l + 2.6}]
        paint_box via3 [expr {$xc - 0.16}] [expr {$l + 1.54}] [expr {$xc + 0.16}] [expr {$l + 1.86}]
        via2 $xc [expr {$l + 2.3}]
        stub up $xc [expr {$l + 2.3}] $t
        # bottom plate: metal3 tab down
        paint_box m3 [expr {$xc - 0.3}] -1.2 [expr {$xc + 0.3}] -0.2
        via2 $xc -0.9
        stub dn $xc -0.9 $b
        set top [expr {max($top, $l)}]
        set x [expr {$x + $w + $::capgap}]
    }
    return [list [expr {$xs - 0.2}] -1.6 [expr {$x - $::capgap + 0.2}] [expr {$top + 3.0}]]
}
proc via2 {x y} {
    paint_box m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    paint_box m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ---- the table ----
set dev [dict create]
foreach line [split $sizes \n] {
    if {[llength $line] && ![string match #* [lindex $line 0]]} { dict set dev [lindex $line 0] [lrange $line 1 end] }
}
set placed [dict create]

# ---- rows, each in a cell of its own; the blocks of a row stand side by side on one base line ----
set nrow 0
foreach blocks $rows {
    set row $nrow
    set stubs($row) {}
    load row$row
    set x 0
    set bb($row) {}
    foreach {kind tokens} $blocks {
        switch $kind {
            cap { set b [caprow $x $tokens] }
            res { set b [resrow $x $tokens] }
            default { set b [mosrow $x $kind $tokens] }
        }
        puts [format "row %d %s: %.1f x %.1f um" $row $kind [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
        set x [expr {[lindex $b 2] + $blockgap}]
        if {$bb($row) ne ""} {
            lassign $bb($row) bx0 by0 bx1 by1
            set b [list $bx0 [expr {min($by0, [lindex $b 1])}] [lindex $b 2] [expr {max($by1, [lindex $b 3])}]]
        }
        set bb($row) $b
    }
    incr nrow
}
set wrong {}
dict for {name d} $dev {
    set want [expr {[lindex $d 0] in {res cap} ? 1 : [lindex $d 3]}]
    set got [expr {[dict exists $placed $name] ? [dict get $placed $name] : 0}]
    if {$got != $want} { lappend wrong "$name ($got placed, $want in the table)" }
}
if {[llength $wrong]} { error "units: [join $wrong {, }]" }

# ---- channels: a track for each net whose stubs end there; spines for nets in more than one channel ----
# Every terminal rises on its own metal2 stub into the channel beside its row (gates and bottom ends
# down, drains, sources and top ends up); a via is drawn only where a stub or a spine meets its own net.
set chans {}
for {set r 0} {$r < $nrow} {incr r} {
    foreach side {dn up} {
        set nets {}
        foreach s $stubs($r) { if {[lindex $s 0] eq $side} { lappend nets [lindex $s 3] } }
        # neighbours in name order (a net's P and N halves) go to opposite halves of the channel
        set nets [lsort -unique $nets]
        set nets [concat [lmap {a b} $nets {set a}] [lmap {a b} $nets {if {$b eq ""} continue; set b}]]
        set chnets($r,$side) $nets
        foreach net $nets { dict lappend inchan $net $r,$side }
    }
}
set spines {}
dict for {net cs} $inchan {
    if {[llength $cs] > 1 || $net in $ports} { lappend spines $net }
}
foreach net $ports { if {![dict exists $inchan $net]} { error "port $net is on no device" } }
# nets of the common-mode loop (CMFB, the n switch copy, the fixed sources' gate): a free spine pitch and a
# free track on each side, for less coupling
set quiet {CMN CMC CMD CMS TCS NCN VPF}
set k 0
foreach net $spines {
    if {$net in $quiet} { incr k }
    set spx($net) [expr {0.5 + $k * $spine}]
    incr k
    if {$net in $quiet} { incr k }
}
set x0 [expr {$k * $spine + 2.0}]
set y 0
for {set r 0} {$r < $nrow} {incr r} {
    lassign $bb($r) bx0 by0 bx1 by1
    foreach side {dn up} {
        if {$side eq "up"} { set y [expr {$yrow($r) + $by1}] }
        # a quiet net has a free track on each side
        set i 0
        foreach net $chnets($r,$side) {
            if {$net in $quiet && $i > 0} { incr i }
            set ty($r,$side,$net) [expr {$y + 0.85 + $i * $track}]
            incr i
            if {$net in $quiet} { incr i }
        }
        set y [expr {$y + max(2.5, $i * $track + 1.0)}]
        if {$side eq "dn"} { set yrow($r) [expr {$y - $by0}] }
    }
}

load papavol_amp_rows
for {set r 0} {$r < $nrow} {incr r} {
    set xoff [expr {$x0 - [lindex $bb($r) 0]}]
    box values [internal $xoff] [internal $yrow($r)] [internal $xoff] [internal $yrow($r)]
    getcell row$r child 0 0
    foreach s $stubs($r) {
        lassign $s side sx sy net
        set sx [expr {$sx + $xoff}]
        set sy [expr {$sy + $yrow($r)}]
        set t $ty($r,$side,$net)
        paint_box m2 [expr {$sx - 0.13}] [expr {min($sy, $t)}] [expr {$sx + 0.13}] [expr {max($sy, $t)}]
        via2 $sx $t
        dict lappend span $r,$side,$net $sx
    }
}
dict for {key xs} $span {
    lassign [split $key ,] r side net
    set t $ty($r,$side,$net)
    set xa [expr {[info exists spx($net)] ? $spx($net) : [tcl::mathfunc::min {*}$xs]}]
    set xb [tcl::mathfunc::max {*}$xs]
    paint_box m3 [expr {$xa - 0.2}] [expr {$t - 0.2}] [expr {$xb + 0.2}] [expr {$t + 0.2}]
    if {[info exists spx($net)]} {
        paint_box via3 [expr {$xa - 0.16}] [expr {$t - 0.16}] [expr {$xa + 0.16}] [expr {$t + 0.16}]
        lappend spy($net) $t
    }
}
foreach net $spines {
    set ya [tcl::mathfunc::min {*}$spy($net)]
    set yb [tcl::mathfunc::max {*}$spy($net)]
    paint_box m4 [expr {$spx($net) - 0.2}] [expr {$ya - 0.2}] [expr {$spx($net) + 0.2}] [expr {$yb + 0.2}]
    if {$net in $ports} {
        box values [internal [expr {$spx($net) - 0.2}]] [internal [expr {$yb - 0.2}]] [internal [expr {$spx($net) + 0.2}]] [internal [expr {$yb + 0.2}]]
        label $net c m4
    }
}

# ---- one flat cell, written as .mag and GDS ----
file mkdir build/layout
flatten papavol_amp
load papavol_amp
select top cell
puts [format "papavol_amp: %.2f x %.2f um" [expr {[box width] / 200.0}] [expr {[box height] / 200.0}]]
cd build/layout
save papavol_amp
gds write papavol_amp
quit -noprompt
