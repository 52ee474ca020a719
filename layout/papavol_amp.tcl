# papavol_amp layout, drawn by Magic from the size table below (make layout).
# Each device is cut into units of one or two fingers, placed in rows. Every terminal rises on its own
# metal2 stub into the channel beside its row (gates and bottom ends down, drains, sources and top ends
# up), each net is one metal3 track in a channel, and a net found in more than one channel, or a port, has
# a metal4 spine at the left. A via is drawn only where a stub or a spine meets its own net's track.

# ---- sizes: name, kind, W, L (um, as in the schematic), units, fingers a unit, then the nets ----
# MOS: drain gate source body. res (res_high_po, L the whole length): W L units - end end. cap (cap_mim_m3_1): W L - - top bottom.
set sizes {
  MIPD_P  p     1     0.5  1  1  PDB PD VDD VDD
  MIPD_N  n     0.5   0.5  1  1  PDB PD VSS VSS
  MISH_P  p     1     0.5  1  1  SHB SHORT VDD VDD
  MISH_N  n     0.5   0.5  1  1  SHB SHORT VSS VSS
  MSH_N   nlvt  10    0.15 1  2  OUTP SHORT OUTN VSS
  MSH_P   plvt  20    0.35 2  2  OUTP SHB OUTN VDD
  MNB     n     6     2    1  2  IBN IBN VSS VSS
  MNB_PD  n     1     0.5  1  1  IBN PD VSS VSS
  MPB     p     12    2    1  2  IBP IBP VDD VDD
  MPB_PD  p     1     0.5  1  1  IBP PDB VDD VDD
  MPNSB   p     12    2    1  2  NSB IBP VDD VDD
  MNSD    n     24    8    2  2  NSB NSB VSS VSS
  MNSB_PD n     1     0.5  1  1  NSB PD VSS VSS
  MNCPS   n     3     2    1  1  VCP IBN VSS VSS
  MCPD    plvt  0.42  0.85 1  1  VCP VCP VDD VDD
  MCP_PD  p     1     0.5  1  1  VCP PDB VDD VDD
  MPCNS   p     6     2    1  2  VCN IBP VDD VDD
  MCND    n     0.42  2.6  1  1  VCN VCN VSS VSS
  MCN_PD  n     1     0.5  1  1  VCN PD VSS VSS
  MPLAD   p     2     0.5  1  1  LT PD VDD VDD
  MN1     nlvt  40    2    4  2  FT_P VIP SN1 SN1
  MN2     nlvt  40    2    4  2  FT_N VIN SN2 SN2
  MP1     plvt  120   0.5  6  2  FB_P VIP SP1 SP1
  MP2     plvt  120   0.5  6  2  FB_N VIN SP2 SP2
  MNT     n     12    2    1  2  TN IBN VSS VSS
  MPT     p     24    2    2  2  TP IBP VDD VDD
  MSWP    plvt  40    0.5  2  2  NSW VRP TP TP
  MNM0    n     12    2    1  2  NSW NSW NMS0 VSS
  MNLIM0  n     16    2    2  2  NMS0 IBN VSS VSS
  MNM1    n     12    2    1  2  TN NSW NMS VSS
  MNM2    n     12    2    1  2  TN NSW NMS VSS
  MNM3    n     12    2    1  2  TN NSW NMS VSS
  MNLIM   n     48    2    4  2  NMS IBN VSS VSS
  MNSW_PD n     1     0.5  1  1  NSW PD VSS VSS
  MSWN    nlvt  40    2    4  2  PSW VRN TN TN
  MPM0    p     24    2    2  2  PSW PSW PMS0 VDD
  MPLIM0  p     32    2    2  2  PMS0 IBP VDD VDD
  MPM1    p     24    2    2  2  TP PSW PMS VDD
  MPM2    p     24    2    2  2  TP PSW PMS VDD
  MPM3    p     24    2    2  2  TP PSW PMS VDD
  MPLIM   p     96    2    6  2  PMS IBP VDD VDD
  MPSW_PD p     1     0.5  1  1  PSW PDB VDD VDD
  MPS_P   p     480   4    12 2  FT_P CMC VDD VDD
  MPS_N   p     480   4    12 2  FT_N CMC VDD VDD
  MPK_P   plvt  320   2    16 2  A_P VCP FT_P VDD
  MPK_N   plvt  320   2    16 2  A_N VCP FT_N VDD
  MNS_P   n     144   8    6  2  FB_P NSB VSS VSS
  MNS_N   n     144   8    6  2  FB_N NSB VSS VSS
  MNK_P   n     40    2    2  2  B_P VCN FB_P VSS
  MNK_N   n     40    2    2  2  B_N VCN FB_N VSS
  MPAB_P  plvt  24    1    2  2  B_P VABP A_P A_P
  MPAB_N  plvt  24    1    2  2  B_N VABP A_N A_N
  MNAB_P  nlvt  3.5   0.5  1  2  A_P VABN B_P B_P
  MNAB_N  nlvt  3.5   0.5  1  2  A_N VABN B_N B_N
  MPO_P   plvt  24    1    2  2  OUTP A_P VDD VDD
  MPO_N   plvt  24    1    2  2  OUTN A_N VDD VDD
  MNO_P   nlvt  10    0.5  1  2  OUTP B_P VSS VSS
  MNO_N   nlvt  10    0.5  1  2  OUTN B_N VSS VSS
  MA_PD_P p     1     0.5  1  1  A_P PDB VDD VDD
  MA_PD_N p     1     0.5  1  1  A_N PDB VDD VDD
  MB_PD_P n     1     0.5  1  1  B_P PD VSS VSS
  MB_PD_N n     1     0.5  1  1  B_N PD VSS VSS
  MPD1    plvt  2     1    1  1  X1 X1 VDD VDD
  MPD2    plvt  4.8   1    1  2  VABP VABP X1 X1
  MABS_N  n     3     2    1  1  VABP IBN VSS VSS
  MABP_PD p     1     0.5  1  1  VABP PDB VDD VDD
  MND1    nlvt  0.8333 0.5 1  1  Y1 Y1 VSS VSS
  MND2    nlvt  0.7   0.5  1  1  VABN VABN Y1 Y1
  MABS_P  p     6     2    1  2  VABN IBP VDD VDD
  MABN_PD n     1     0.5  1  1  VABN PD VSS VSS
  MCM1    nlvt  2     2    2  1  CMC CMS TCM VSS
  MCM2    nlvt  2     2    2  1  CMD VCMREF TCM VSS
  MCMT    n     18    2    1  2  TCM IBN VSS VSS
  MCD1    p     120   4    6  2  CMC CMC VDD VDD
  MCD2    p     120   4    6  2  CMD CMD VDD VDD
  MCMC_PD p     1     0.5  1  1  CMC PDB VDD VDD
  MCMD_PD p     1     0.5  1  1  CMD PDB VDD VDD
  RLAD    res   0.35  1200 40 -  VSS LT
  RDN1    res   2.85  42   1  -  TN SN1
  RDN2    res   2.85  42   1  -  TN SN2
  RDP1    res   2.85  42   1  -  SP1 TP
  RDP2    res   2.85  42   1  -  SP2 TP
  RCM_P   res   0.35  200  5  -  CMS OUTP
  RCM_N   res   0.35  200  5  -  CMS OUTN
  CCT_P   cap   36    36   -  -  OUTP FT_P
  CCB_P   cap   36    36   -  -  OUTP FB_P
  CCT_N   cap   36    36   -  -  OUTN FT_N
  CCB_N   cap   36    36   -  -  OUTN FB_N
  CF_P    cap   27    27   -  -  OUTN VIP
  CF_N    cap   27    27   -  -  OUTP VIN
  CCM_P   cap   12    12   -  -  OUTP CMS
  CCM_N   cap   12    12   -  -  OUTN CMS
}
# Ends of a resistor cut into units that are nets of the schematic: end k lies between units k-1 and k.
set taps {RLAD {17 VRN 20 VCMREF 23 VRP}}

# ---- rows, bottom to top; in each, blocks left to right: kind (n: substrate NMOS, ni: NMOS in deep n-well,
# p: PMOS, res, cap) and units. NAME*k is k units of NAME; D is a dummy unit (every end on its neighbour's body).
set rows {
  {cap {CCT_P CCB_P CCT_N CCB_N CF_P CF_N CCM_P CCM_N}}
  {res {RLAD RDN1 RDN2 RDP1 RDP2 RCM_P RCM_N} n {D MNS_P*3 MNS_N*6 MNS_P*3 D}}
  {n {D MNK_P MNK_N*2 MNK_P D MNSD*2 MNT MNM0 MNM1 MNM2 MNM3 MNLIM0*2 MNLIM*4 MCMT}
   n {MIPD_N MISH_N MSH_N MNB MNB_PD MNSB_PD MNCPS MCND MCN_PD MNSW_PD MB_PD_P MB_PD_N MABS_N MABN_PD
      MNO_P MNO_N MND1 D MCM1 MCM2 MCM2 MCM1 D}}
  {ni {D MN1 MN2*2 MN1*2 MN2*2 MN1 D MSWN*4 MNAB_P MNAB_N MND2}
   p {MIPD_P MISH_P MSH_P*2 MPB MPB_PD MPNSB MCPD MCP_PD MPCNS MPLAD MPSW_PD MA_PD_P MA_PD_N MABP_PD MABS_P
      MCMC_PD MCMD_PD}}
  {p {D MP1 MP2*2 MP1*2 MP2*2 MP1*2 MP2*2 MP1 D MSWP*2 MPAB_P*2 MPAB_N*2 MPD2 MPD1}}
  {p {D MPK_P*4 MPK_N*8 MPK_P*8 MPK_N*8 MPK_P*4 D}}
  {p {D MPS_P*3 MPS_N*6 MPS_P*6 MPS_N*6 MPS_P*3 D}}
  {p {D MCD1*3 MCD2*6 MCD1*3 D MPT*2 MPM0*2 MPM1*2 MPM2*2 MPM3*2 MPLIM0*2 MPLIM*6 MPO_P*2 MPO_N*2}}
}
set ports {VIP VIN OUTP OUTN IBN IBP PD SHORT VDD VSS}

# ---- drawing rules (um) ----
set track 0.7      ;# metal3 track pitch (0.4 wide)
set spine 0.7      ;# metal4 spine pitch (0.4 wide)
set ugap  0.3      ;# between units of one segment
set lvgap 0.9      ;# between units of different threshold implants
set inm   0.5      ;# from the devices to the inside of their tap ring
set ringw 0.41     ;# tap ring
set capgap 2.5     ;# between MIM capacitors
set respitch 1.0   ;# between resistor units
set blockgap 5.0   ;# between blocks of one row (deep n-well to n-well spacing is 4.5)

# ---- painting ----
snap internal
proc q {v} { return [expr {round($v * 200.0)}] }
proc pb {layer x0 y0 x1 y1} {
    box values [q $x0] [q $y0] [q $x1] [q $y1]
    paint $layer
}
proc stub {side x y net} { lappend ::stubs($::row) [list $side $x $y $net] }
proc via1 {x y} {
    pb m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    pb m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    pb via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc ringbox {layer x0 y0 x1 y1 w} {
    pb $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    pb $layer $x0 [expr {$y1 - $w}] $x1 $y1
    pb $layer $x0 $y0 [expr {$x0 + $w}] $y1
    pb $layer [expr {$x1 - $w}] $y0 $x1 $y1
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
    pb mcon [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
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
    pb $diff $x0 0 $x1 $wf
    set gx0 [expr {($pitch - $l) / 2}]
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {[lindex $xs $i] + $gx0}]
        pb poly $gx -0.385 [expr {$gx + $l}] [expr {$wf + 0.13}]
        pb $fet $gx 0 [expr {$gx + $l}] $wf
    }
    # gate: a poly bar under the fingers, contacted at its middle; the gate's stub goes down
    if {$nf == 2} {
        set xg [lindex $xs 1]
        pb poly [expr {[lindex $xs 0] + $gx0}] -0.715 [expr {[lindex $xs 2] - $gx0}] -0.385
    } else {
        set xg [expr {[lindex $xs 0] + $pitch / 2}]
        set hw [expr {max($l / 2, 0.165)}]
        pb poly [expr {$xg - $hw}] -0.715 [expr {$xg + $hw}] -0.385
    }
    pb li [expr {$xg - 0.165}] -0.65 [expr {$xg + 0.165}] -0.45
    pb pc [expr {$xg - 0.085}] -0.635 [expr {$xg + 0.085}] -0.465
    pb mcon [expr {$xg - 0.085}] -0.635 [expr {$xg + 0.085}] -0.465
    via1 $xg -0.55
    stub dn $xg -0.55 $g
    # sources and drains: contacted columns strapped in metal1, each rising from its top
    set yv [expr {$wf + 0.25}]
    foreach c $xs net [lrange [list $s $d $s] 0 $nf] {
        pb li [expr {$c - 0.085}] -0.02 [expr {$c + 0.085}] [expr {$wf + 0.02}]
        pb m1 [expr {$c - 0.115}] 0 [expr {$c + 0.115}] $yv
        pb $dc [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
        pb mcon [expr {$c - 0.085}] 0.06 [expr {$c + 0.085}] [expr {$wf - 0.06}]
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
    set n [llength $units]
    set list {}
    for {set i 0} {$i < $n} {incr i} {
        set j $i
        while {$j < $n && [lindex $units $j] eq "D"} { incr j }
        if {$j == $n} { while {[lindex $units $j] in {D {}}} { incr j -1 } }
        lassign [dict get $::dev [lindex $units $j]] model w l nu nf d g s b
        set wf [expr {round($w / ($nu * $nf) * 200.0) / 200.0}]
        if {$i != $j} { lassign [list $b $b $b] d g s } else { dict incr ::placed [lindex $units $j] }
        lappend list [list $model $l $wf $nf $d $g $s $b]
    }
    set wmax 0
    foreach u $list { set wmax [expr {max($wmax, [lindex $u 2])}] }
    set y0 [expr {-0.715 - $::inm - $::ringw}]
    set y1 [expr {$wmax + 0.41 + $::inm + $::ringw}]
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
        set x [expr {$x + $::ringw + $::inm}]
        set last ""
        while {$i < $n && [lindex $list $i end] eq $body} {
            lassign [lindex $list $i] model l wf nf d g s b
            if {$last ne ""} {
                set x [expr {$x + ([string match *lvt $model] == [string match *lvt $last] ? $::ugap : $::lvgap)}]
            }
            set x [unit $x $model $l $wf $nf $d $g $s]
            set last $model
            incr i
        }
        set x [expr {$x + $::inm + $::ringw}]
        tapring $tap $sx0 $y0 $x $y1 $body
        if {$kind eq "p"} { pb nwell [expr {$sx0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}] }
        lappend segs [list $sx0 $x]
        set x [expr {$x + $seggap}]
    }
    set x [expr {$x - $seggap}]
    if {$kind eq "p"} { return [list $xs [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y1 + 0.2}]] }
    if {$kind eq "n"} { return [list $xs $y0 $x $y1] }
    # ni: one deep n-well; its n-well ring (with a VDD tap) and strips between the segments isolate each p-well
    lassign [list [expr {$xs + 1.43}] [expr {$y0 - 0.3}] [expr {$x + 0.3}] [expr {$y1 + 0.3}]] hx0 hy0 hx1 hy1
    foreach a [lrange $segs 0 end-1] b [lrange $segs 1 end] {
        pb nwell [expr {[lindex $a 1] + 0.3}] $hy0 [expr {[lindex $b 0] - 0.3}] $hy1
    }
    pb dnwell [expr {$hx0 - 1.03}] [expr {$hy0 - 1.03}] [expr {$hx1 + 1.03}] [expr {$hy1 + 1.03}]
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
        set lb [expr {$l / $nseg - 0.16}]
        set m [expr {$w / 2 - 0.08}]
        for {set k 0} {$k < $nseg} {incr k} {
            set xc [expr {$x + $w / 2}]
            pb xpc [expr {$xc - $w / 2}] -2.16 [expr {$xc + $w / 2}] 0
            pb xhrpoly [expr {$xc - $w / 2}] 0 [expr {$xc + $w / 2}] $lb
            pb xpc [expr {$xc - $w / 2}] $lb [expr {$xc + $w / 2}] [expr {$lb + 2.16}]
            # ends k and k+1: end j lies at the top for odd j
            foreach j [list $k [expr {$k + 1}]] {
                set h0 [expr {$j % 2 ? $lb : -2.16}]
                pb m1 [expr {$xc - $m - 0.06}] [expr {$h0 + 0.025}] [expr {$xc + $m + 0.06}] [expr {$h0 + 2.135}]
                if {$j == $k && $k > 0} {
                    pb m1 [expr {$xc - $w - $::respitch}] [expr {$h0 + 0.6}] $xc [expr {$h0 + 1.6}]
                }
                set net [expr {$j == 0 ? $a : $j == $nseg ? $b : [dict exists $::taps $name $j] ? [dict get $::taps $name $j] : ""}]
                if {$net ne "" && ($j == $k || $j == $nseg)} {
                    set yv [expr {$j % 2 ? $lb + 2.46 : -2.46}]
                    pb m1 [expr {$xc - 0.115}] [expr {min($yv, $h0 + 1)}] [expr {$xc + 0.115}] [expr {max($yv, $h0 + 1)}]
                    via1 $xc $yv
                    stub [expr {$j % 2 ? "up" : "dn"}] $xc $yv $net
                }
                pb mcon [expr {$xc - $m}] [expr {$h0 + 0.085}] [expr {$xc + $m}] [expr {$h0 + 2.075}]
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
        pb m3 [expr {$x - 0.2}] -0.2 [expr {$x + $w + 0.2}] [expr {$l + 0.2}]
        pb mimcap $x 0 [expr {$x + $w}] $l
        pb mimcc [expr {$x + 0.2}] 0.2 [expr {$x + $w - 0.2}] [expr {$l - 0.2}]
        pb m4 [expr {$x + 0.195}] 0.195 [expr {$x + $w - 0.195}] [expr {$l - 0.195}]
        # top plate: metal4 tab to a metal3 pad clear of the capacitor, then down to metal2
        pb m4 [expr {$xc - 0.3}] [expr {$l - 0.2}] [expr {$xc + 0.3}] [expr {$l + 2.0}]
        pb m3 [expr {$xc - 0.3}] [expr {$l + 1.4}] [expr {$xc + 0.3}] [expr {$l + 2.6}]
        pb via3 [expr {$xc - 0.16}] [expr {$l + 1.54}] [expr {$xc + 0.16}] [expr {$l + 1.86}]
        via2 $xc [expr {$l + 2.3}]
        stub up $xc [expr {$l + 2.3}] $t
        # bottom plate: metal3 tab down
        pb m3 [expr {$xc - 0.3}] -1.2 [expr {$xc + 0.3}] -0.2
        via2 $xc -0.9
        stub dn $xc -0.9 $b
        set top [expr {max($top, $l)}]
        set x [expr {$x + $w + $::capgap}]
    }
    return [list [expr {$xs - 0.2}] -1.6 [expr {$x - $::capgap + 0.2}] [expr {$top + 3.0}]]
}
proc via2 {x y} {
    pb m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    pb m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    pb via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ---- the table ----
set dev [dict create]
foreach line [split $sizes \n] {
    if {[llength $line]} { dict set dev [lindex $line 0] [lrange $line 1 end] }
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
set chans {}
for {set r 0} {$r < $nrow} {incr r} {
    foreach side {dn up} {
        set nets {}
        foreach s $stubs($r) { if {[lindex $s 0] eq $side} { lappend nets [lindex $s 3] } }
        set nets [lsort -unique $nets]
        set chnets($r,$side) $nets
        foreach net $nets { dict lappend inchan $net $r,$side }
    }
}
set spines {}
dict for {net cs} $inchan {
    if {[llength $cs] > 1 || $net in $ports} { lappend spines $net }
}
foreach net $ports { if {![dict exists $inchan $net]} { error "port $net is on no device" } }
set x0 [expr {[llength $spines] * $spine + 2.0}]
set y 0
for {set r 0} {$r < $nrow} {incr r} {
    lassign $bb($r) bx0 by0 bx1 by1
    foreach side {dn up} {
        if {$side eq "up"} { set y [expr {$yrow($r) + $by1}] }
        set i 0
        foreach net $chnets($r,$side) {
            set ty($r,$side,$net) [expr {$y + 0.85 + $i * $track}]
            incr i
        }
        set y [expr {$y + max(2.5, $i * $track + 1.0)}]
        if {$side eq "dn"} { set yrow($r) [expr {$y - $by0}] }
    }
}

load papavol_amp_rows
for {set r 0} {$r < $nrow} {incr r} {
    set xoff [expr {$x0 - [lindex $bb($r) 0]}]
    box values [q $xoff] [q $yrow($r)] [q $xoff] [q $yrow($r)]
    getcell row$r child 0 0
    foreach s $stubs($r) {
        lassign $s side sx sy net
        set sx [expr {$sx + $xoff}]
        set sy [expr {$sy + $yrow($r)}]
        set t $ty($r,$side,$net)
        pb m2 [expr {$sx - 0.13}] [expr {min($sy, $t)}] [expr {$sx + 0.13}] [expr {max($sy, $t)}]
        via2 $sx $t
        dict lappend span $r,$side,$net $sx
    }
}
set k 0
foreach net $spines {
    set spx($net) [expr {0.5 + $k * $spine}]
    incr k
}
dict for {key xs} $span {
    lassign [split $key ,] r side net
    set t $ty($r,$side,$net)
    set xa [expr {[info exists spx($net)] ? $spx($net) : [tcl::mathfunc::min {*}$xs]}]
    set xb [tcl::mathfunc::max {*}$xs]
    pb m3 [expr {$xa - 0.2}] [expr {$t - 0.2}] [expr {$xb + 0.2}] [expr {$t + 0.2}]
    if {[info exists spx($net)]} {
        pb via3 [expr {$xa - 0.16}] [expr {$t - 0.16}] [expr {$xa + 0.16}] [expr {$t + 0.16}]
        lappend spy($net) $t
    }
}
foreach net $spines {
    set ya [tcl::mathfunc::min {*}$spy($net)]
    set yb [tcl::mathfunc::max {*}$spy($net)]
    pb m4 [expr {$spx($net) - 0.2}] [expr {$ya - 0.2}] [expr {$spx($net) + 0.2}] [expr {$yb + 0.2}]
    if {$net in $ports} {
        box values [q [expr {$spx($net) - 0.2}]] [q [expr {$yb - 0.2}]] [q [expr {$spx($net) + 0.2}]] [q [expr {$yb + 0.2}]]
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
