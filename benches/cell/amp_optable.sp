Papavol amp operating-point table (review R3)
* papavol_amp: operating-point table of every MOSFET (review R3), 0 dB closed loop, source common mode
* VDD/2, ideal strings and ideal 4 uA bias currents (benches/cell/amp_harness.sp), load 10k || 20 pF.
* Runner-style: python3 scripts/bench.py benches/cell/amp_optable.sp --corner ss (the runner supplies
* models, corner, vdd and the leaf netlists). Table lines start with '| ': name, model, W, L, id (uA),
* vgs, vds, vth, vdsat (V), gm, gds (uS), sat = |vds|-|vdsat| (mV). The device lines are written from
* build/netlist/papavol_amp.spice by hand-run Python; regenerate them after a netlist change.
.include amp_harness.sp
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
VINP INP 0 {vdd/2}
VINN INN 0 {vdd/2}
X1 INP INN OUTP OUTN VIP VIN VDD 0 PD SHORT amp_dut n=334
.control
set num_threads=1
op
let ivdd_ua = -i(vdd)*1e6
let vout_cm = (v(outp)+v(outn))/2
let vx_in = v(vip)
echo "ivdd_ua = $&ivdd_ua"
echo "vout_cm = $&vout_cm"
echo "vx_in = $&vx_in"
let q = v(x1.xdut.tn)
echo "| node tn $&q"
let q = v(x1.xdut.tp)
echo "| node tp $&q"
let q = v(x1.xdut.ft_p)
echo "| node ft_p $&q"
let q = v(x1.xdut.fb_p)
echo "| node fb_p $&q"
let q = v(x1.xdut.a_p)
echo "| node a_p $&q"
let q = v(x1.xdut.b_p)
echo "| node b_p $&q"
let q = v(x1.xdut.cmc)
echo "| node cmc $&q"
let q = v(x1.xdut.cms)
echo "| node cms $&q"
let q = v(x1.xdut.vcmref)
echo "| node vcmref $&q"
let q = v(x1.xdut.vcp)
echo "| node vcp $&q"
let q = v(x1.xdut.vcn)
echo "| node vcn $&q"
let q = v(x1.xdut.nsb)
echo "| node nsb $&q"
let q = v(x1.xdut.vabp)
echo "| node vabp $&q"
let q = v(x1.xdut.vabn)
echo "| node vabn $&q"
let q = v(x1.xdut.vrn)
echo "| node vrn $&q"
let q = v(x1.xdut.vrp)
echo "| node vrp $&q"
let q = v(x1.xdut.x1)
echo "| node x1 $&q"
let q = v(x1.xdut.y1)
echo "| node y1 $&q"
echo "| device model W L id_uA vgs vds vth vdsat gm_uS gds_uS sat_mV"
let i_ = @m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MIPD_P pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MIPD_N nfet_01v8 0.5 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MISH_P pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MISH_N nfet_01v8 0.5 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MSH_N nfet_01v8_lvt 10 0.15 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MSH_P pfet_01v8_lvt 20 0.35 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNB nfet_01v8 6 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNB_PD nfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPB pfet_01v8 12 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPB_PD pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpnsb.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpnsb.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpnsb.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpnsb.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpnsb.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpnsb.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpnsb.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPNSB pfet_01v8 12 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnsd.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnsd.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnsd.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnsd.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnsd.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnsd.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnsd.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNSD nfet_01v8 24 8 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnsb_pd.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnsb_pd.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnsb_pd.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnsb_pd.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnsb_pd.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnsb_pd.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnsb_pd.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNSB_PD nfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNCPS nfet_01v8 3 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCPD pfet_01v8_lvt 0.42 0.85 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCP_PD pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPCNS pfet_01v8 6 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCND nfet_01v8 0.42 2.6 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCN_PD nfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPLAD pfet_01v8 2 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MN1 nfet_01v8_lvt 40 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MN2 nfet_01v8_lvt 40 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MP1 pfet_01v8_lvt 120 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MP2 pfet_01v8_lvt 120 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNT nfet_01v8 12 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPT pfet_01v8 24 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MSWP pfet_01v8_lvt 40 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNM0 nfet_01v8 12 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNLIM0 nfet_01v8 16 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNM1 nfet_01v8 12 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNM2 nfet_01v8 12 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNM3 nfet_01v8 12 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNLIM nfet_01v8 48 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNSW_PD nfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MSWN nfet_01v8_lvt 40 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPM0 pfet_01v8 24 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPLIM0 pfet_01v8 32 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPM1 pfet_01v8 24 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPM2 pfet_01v8 24 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPM3 pfet_01v8 24 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPLIM pfet_01v8 96 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPSW_PD pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPS_P pfet_01v8 480 4 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPK_P pfet_01v8_lvt 320 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNS_P nfet_01v8 144 8 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNK_P nfet_01v8 40 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPAB_P pfet_01v8_lvt 24 1 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNAB_P nfet_01v8_lvt 3.5 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPO_P pfet_01v8_lvt 24 1 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNO_P nfet_01v8_lvt 10 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MA_PD_P pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MB_PD_P nfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPS_N pfet_01v8 480 4 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPK_N pfet_01v8_lvt 320 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNS_N nfet_01v8 144 8 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNK_N nfet_01v8 40 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPAB_N pfet_01v8_lvt 24 1 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNAB_N nfet_01v8_lvt 3.5 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPO_N pfet_01v8_lvt 24 1 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MNO_N nfet_01v8_lvt 10 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MA_PD_N pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MB_PD_N nfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPD1 pfet_01v8_lvt 2 1 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MPD2 pfet_01v8_lvt 4.8 1 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MABS_N nfet_01v8 3 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MABP_PD pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MND1 nfet_01v8_lvt 0.8333 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MND2 nfet_01v8_lvt 0.7 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MABS_P pfet_01v8 6 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MABN_PD nfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCM1 nfet_01v8_lvt 2 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let a_ = @m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vgs]
let b_ = @m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vds]
let c_ = @m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vth]
let d_ = @m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let e_ = @m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let f_ = @m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCM2 nfet_01v8_lvt 2 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vds]
let c_ = @m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vth]
let d_ = @m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCMT nfet_01v8 18 2 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCD1 pfet_01v8 120 4 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCD2 pfet_01v8 120 4 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCMC_PD pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
let i_ = @m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[id]*1e6
let a_ = @m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vgs]
let b_ = @m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vds]
let c_ = @m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vth]
let d_ = @m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vdsat]
let e_ = @m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[gm]*1e6
let f_ = @m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[gds]*1e6
let s_ = 1000*(abs(b_)-abs(d_))
echo "| MCMD_PD pfet_01v8 1 0.5 $&i_ $&a_ $&b_ $&c_ $&d_ $&e_ $&f_ $&s_"
.endc
.end
