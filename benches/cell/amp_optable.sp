* papavol_amp: operating-point table of every MOSFET (id vgs vds vth vdsat gm gds), 0 dB closed loop,
* source common mode VDD/2, ideal strings (review R3). Regenerate the table lines after a netlist change.
.include /tmp/papavol_corners/tt.spice
.include build/netlist/papavol_amp.spice
.include benches/cell/amp_harness.sp
.param vs={vdd/2}
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
VINP INP 0 {vs}
VINN INN 0 {vs}
X1 INP INN OUTP OUTN VIP VIN VDD 0 PD SHORT amp_dut n=334

.control
op
print v(outp) v(outn) v(vip) v(vin) -i(vdd)
print v(x1.xdut.tn) v(x1.xdut.tp) v(x1.xdut.ft_p) v(x1.xdut.fb_p) v(x1.xdut.a_p) v(x1.xdut.b_p) v(x1.xdut.cmc) v(x1.xdut.cms) v(x1.xdut.vcmref) v(x1.xdut.vcp) v(x1.xdut.vcn) v(x1.xdut.vabp) v(x1.xdut.vabn) v(x1.xdut.vrn) v(x1.xdut.vrp) v(x1.xdut.x1) v(x1.xdut.y1)
let id_=@m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmipd_p.msky130_fd_pr__pfet_01v8[gds]
echo "MIPD_P    pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmipd_n.msky130_fd_pr__nfet_01v8[gds]
echo "MIPD_N    nfet_01v8      W=0.5   L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmish_p.msky130_fd_pr__pfet_01v8[gds]
echo "MISH_P    pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmish_n.msky130_fd_pr__nfet_01v8[gds]
echo "MISH_N    nfet_01v8      W=0.5   L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmsh_n.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MSH_N     nfet_01v8_lvt  W=10    L=0.15 id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmsh_p.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MSH_P     pfet_01v8_lvt  W=20    L=0.35 id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnb.msky130_fd_pr__nfet_01v8[gds]
echo "MNB       nfet_01v8      W=6     L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnb_pd.msky130_fd_pr__nfet_01v8[gds]
echo "MNB_PD    nfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpb.msky130_fd_pr__pfet_01v8[gds]
echo "MPB       pfet_01v8      W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpb_pd.msky130_fd_pr__pfet_01v8[gds]
echo "MPB_PD    pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmncps.msky130_fd_pr__nfet_01v8[gds]
echo "MNCPS     nfet_01v8      W=3     L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmcpd.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MCPD      pfet_01v8_lvt  W=0.42  L=0.7  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmcp_pd.msky130_fd_pr__pfet_01v8[gds]
echo "MCP_PD    pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpcns.msky130_fd_pr__pfet_01v8[gds]
echo "MPCNS     pfet_01v8      W=6     L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmcnd.msky130_fd_pr__nfet_01v8[gds]
echo "MCND      nfet_01v8      W=0.42  L=3.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmcn_pd.msky130_fd_pr__nfet_01v8[gds]
echo "MCN_PD    nfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmplad.msky130_fd_pr__pfet_01v8[gds]
echo "MPLAD     pfet_01v8      W=2     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MN1       nfet_01v8_lvt  W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MN2       nfet_01v8_lvt  W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MP1       pfet_01v8_lvt  W=20    L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmp2.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MP2       pfet_01v8_lvt  W=20    L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnt.msky130_fd_pr__nfet_01v8[gds]
echo "MNT       nfet_01v8      W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpt.msky130_fd_pr__pfet_01v8[gds]
echo "MPT       pfet_01v8      W=24    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmswp.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MSWP      pfet_01v8_lvt  W=40    L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnm0.msky130_fd_pr__nfet_01v8[gds]
echo "MNM0      nfet_01v8      W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnlim0.msky130_fd_pr__nfet_01v8[gds]
echo "MNLIM0    nfet_01v8      W=16    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnm1.msky130_fd_pr__nfet_01v8[gds]
echo "MNM1      nfet_01v8      W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnm2.msky130_fd_pr__nfet_01v8[gds]
echo "MNM2      nfet_01v8      W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnm3.msky130_fd_pr__nfet_01v8[gds]
echo "MNM3      nfet_01v8      W=12    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnlim.msky130_fd_pr__nfet_01v8[gds]
echo "MNLIM     nfet_01v8      W=48    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnsw_pd.msky130_fd_pr__nfet_01v8[gds]
echo "MNSW_PD   nfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmswn.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MSWN      nfet_01v8_lvt  W=40    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpm0.msky130_fd_pr__pfet_01v8[gds]
echo "MPM0      pfet_01v8      W=24    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmplim0.msky130_fd_pr__pfet_01v8[gds]
echo "MPLIM0    pfet_01v8      W=32    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpm1.msky130_fd_pr__pfet_01v8[gds]
echo "MPM1      pfet_01v8      W=24    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpm2.msky130_fd_pr__pfet_01v8[gds]
echo "MPM2      pfet_01v8      W=24    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpm3.msky130_fd_pr__pfet_01v8[gds]
echo "MPM3      pfet_01v8      W=24    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmplim.msky130_fd_pr__pfet_01v8[gds]
echo "MPLIM     pfet_01v8      W=96    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmpsw_pd.msky130_fd_pr__pfet_01v8[gds]
echo "MPSW_PD   pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmps_p.msky130_fd_pr__pfet_01v8[gds]
echo "MPS_P     pfet_01v8      W=320   L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPK_P     pfet_01v8_lvt  W=160   L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmns_p.msky130_fd_pr__nfet_01v8[gds]
echo "MNS_P     nfet_01v8      W=36    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[gds]
echo "MNK_P     nfet_01v8      W=40    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPAB_P    pfet_01v8_lvt  W=24    L=1    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MNAB_P    nfet_01v8_lvt  W=3.5   L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPO_P     pfet_01v8_lvt  W=24    L=1    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MNO_P     nfet_01v8_lvt  W=10    L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xma_pd_p.msky130_fd_pr__pfet_01v8[gds]
echo "MA_PD_P   pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmb_pd_p.msky130_fd_pr__nfet_01v8[gds]
echo "MB_PD_P   nfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmps_n.msky130_fd_pr__pfet_01v8[gds]
echo "MPS_N     pfet_01v8      W=320   L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpk_n.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPK_N     pfet_01v8_lvt  W=160   L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmns_n.msky130_fd_pr__nfet_01v8[gds]
echo "MNS_N     nfet_01v8      W=36    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmnk_n.msky130_fd_pr__nfet_01v8[gds]
echo "MNK_N     nfet_01v8      W=40    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpab_n.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPAB_N    pfet_01v8_lvt  W=24    L=1    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmnab_n.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MNAB_N    nfet_01v8_lvt  W=3.5   L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpo_n.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPO_N     pfet_01v8_lvt  W=24    L=1    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmno_n.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MNO_N     nfet_01v8_lvt  W=10    L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xma_pd_n.msky130_fd_pr__pfet_01v8[gds]
echo "MA_PD_N   pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmb_pd_n.msky130_fd_pr__nfet_01v8[gds]
echo "MB_PD_N   nfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpd1.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPD1      pfet_01v8_lvt  W=3.2   L=1    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmpd2.msky130_fd_pr__pfet_01v8_lvt[gds]
echo "MPD2      pfet_01v8_lvt  W=4.8   L=1    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmabs_n.msky130_fd_pr__nfet_01v8[gds]
echo "MABS_N    nfet_01v8      W=3     L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmabp_pd.msky130_fd_pr__pfet_01v8[gds]
echo "MABP_PD   pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmnd1.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MND1      nfet_01v8_lvt  W=1.3333 L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmnd2.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MND2      nfet_01v8_lvt  W=0.7   L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmabs_p.msky130_fd_pr__pfet_01v8[gds]
echo "MABS_P    pfet_01v8      W=6     L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmabn_pd.msky130_fd_pr__nfet_01v8[gds]
echo "MABN_PD   nfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmcm1.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MCM1      nfet_01v8_lvt  W=2     L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[id]
let vgs_=@m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vgs]
let vds_=@m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vds]
let vth_=@m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsat_=@m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let gm_=@m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_=@m.x1.xdut.xmcm2.msky130_fd_pr__nfet_01v8_lvt[gds]
echo "MCM2      nfet_01v8_lvt  W=2     L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[id]
let vgs_=@m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vds]
let vth_=@m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[gm]
let gds_=@m.x1.xdut.xmcmt.msky130_fd_pr__nfet_01v8[gds]
echo "MCMT      nfet_01v8      W=18    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmcd1.msky130_fd_pr__pfet_01v8[gds]
echo "MCD1      pfet_01v8      W=80    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmcd2.msky130_fd_pr__pfet_01v8[gds]
echo "MCD2      pfet_01v8      W=80    L=2    id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmcmc_pd.msky130_fd_pr__pfet_01v8[gds]
echo "MCMC_PD   pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
let id_=@m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[id]
let vgs_=@m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vgs]
let vds_=@m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vds]
let vth_=@m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vth]
let vdsat_=@m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[vdsat]
let gm_=@m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[gm]
let gds_=@m.x1.xdut.xmcmd_pd.msky130_fd_pr__pfet_01v8[gds]
echo "MCMD_PD   pfet_01v8      W=1     L=0.5  id=$&id_ vgs=$&vgs_ vds=$&vds_ vth=$&vth_ vdsat=$&vdsat_ gm=$&gm_ gds=$&gds_"
.endc
.end
