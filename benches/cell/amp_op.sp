Papavol amp_op: operating point of papavol_amp at VDD/2 input common mode (schematic, devices by name)
* The amplifier cell alone with ideal 4 uA bias currents, both inputs at VDD/2, the outputs held in
* their linear range by a unity DC loop (as in benches/gm.sp), 10 kOhm between the outputs. Reads the
* devices of the schematic netlist by name, so it runs on the schematic only.
* Figures: each pair device's gm/Id, overdrive Vgs - Vth (mV) and current (uA); pair_min_ua, the smaller
* pair current; the saturation margin |Vds| - |Vdsat| (mV) of the tails, folding devices,
* cascodes, class-AB control and output devices and CMFB devices of side P, and their smallest.
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
IBN VDD IBN 4u
IBP IBP 0 4u
EFL FL 0 OUTP OUTN 1
EIP VIP 0 vol='v(VDD)/2 - 0.5*v(FL)'
EIN VIN 0 vol='v(VDD)/2 + 0.5*v(FL)'
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD 0 papavol_amp
RL OUTP OUTN 10k
.control
set num_threads=1
op
let nid = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
let ngm = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let nvov = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xmn1.msky130_fd_pr__nfet_01v8_lvt[vth]
let pid = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
let pgm = @m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let pvov = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_01v8_lvt[vth])
let n_gmid = ngm/nid
let p_gmid = pgm/pid
let n_vov_mv = 1000*nvov
let p_vov_mv = 1000*pvov
let n_id_ua = 1e6*nid
let p_id_ua = 1e6*pid
let pair_min_ua = 2*n_id_ua
if p_id_ua < n_id_ua
  let pair_min_ua = 2*p_id_ua
end
echo "n_gmid = $&n_gmid"
echo "p_gmid = $&p_gmid"
echo "n_vov_mv = $&n_vov_mv"
echo "p_vov_mv = $&p_vov_mv"
echo "n_id_ua = $&n_id_ua"
echo "p_id_ua = $&p_id_ua"
echo "pair_min_ua = $&pair_min_ua"
* saturation margins, side P
let m_mnt = abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnt.msky130_fd_pr__nfet_01v8[vdsat])
let m_mpt = abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpt.msky130_fd_pr__pfet_01v8[vdsat])
let m_mpsf = abs(@m.xdut.xmpsf_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpsf_p.msky130_fd_pr__pfet_01v8[vdsat])
let m_mpsc = abs(@m.xdut.xmpsc_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmpsc_p.msky130_fd_pr__pfet_01v8[vdsat])
let m_mns = abs(@m.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmns_p.msky130_fd_pr__nfet_01v8[vdsat])
let m_mpk = abs(@m.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpk_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mnk = abs(@m.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnk_p.msky130_fd_pr__nfet_01v8[vdsat])
let m_mpab = abs(@m.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpab_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mnab = abs(@m.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmnab_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_mpo = abs(@m.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmpo_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mno = abs(@m.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xmno_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let m_mcst = abs(@m.xdut.xmcst.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmcst.msky130_fd_pr__pfet_01v8[vdsat])
let m_mcs1 = abs(@m.xdut.xmcs1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcs1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mcs2 = abs(@m.xdut.xmcs2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmcs2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_mcx = abs(@m.xdut.xmcx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmcx.msky130_fd_pr__nfet_01v8[vdsat])
let marg = vector(15)
let marg[0] = m_mnt
let marg[1] = m_mpt
let marg[2] = m_mpsf
let marg[3] = m_mpsc
let marg[4] = m_mns
let marg[5] = m_mpk
let marg[6] = m_mnk
let marg[7] = m_mpab
let marg[8] = m_mnab
let marg[9] = m_mpo
let marg[10] = m_mno
let marg[11] = m_mcst
let marg[12] = m_mcs1
let marg[13] = m_mcs2
let marg[14] = m_mcx
let x = 1000*m_mnt
echo "sat_mnt_mv = $&x"
let x = 1000*m_mpt
echo "sat_mpt_mv = $&x"
let x = 1000*m_mpsf
echo "sat_mpsf_mv = $&x"
let x = 1000*m_mpsc
echo "sat_mpsc_mv = $&x"
let x = 1000*m_mns
echo "sat_mns_mv = $&x"
let x = 1000*m_mpk
echo "sat_mpk_mv = $&x"
let x = 1000*m_mnk
echo "sat_mnk_mv = $&x"
let x = 1000*m_mpab
echo "sat_mpab_mv = $&x"
let x = 1000*m_mnab
echo "sat_mnab_mv = $&x"
let x = 1000*m_mpo
echo "sat_mpo_mv = $&x"
let x = 1000*m_mno
echo "sat_mno_mv = $&x"
let x = 1000*m_mcst
echo "sat_mcst_mv = $&x"
let x = 1000*m_mcs1
echo "sat_mcs1_mv = $&x"
let x = 1000*m_mcs2
echo "sat_mcs2_mv = $&x"
let x = 1000*m_mcx
echo "sat_mcx_mv = $&x"
let sat_min_mv = 1000*vecmin(marg)
echo "sat_min_mv = $&sat_min_mv"
let ocm_mv = 1000*(v(outp) + v(outn))/2
echo "out_cm_mv = $&ocm_mv"
.endc
.end
