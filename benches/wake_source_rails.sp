Papavol case: wake-up with the source at VSS and at VDD (papavol; design review, second reading, case 1)
* During power-down MUTE and SHORT are high and nothing drives the outputs, so the outputs and the
* amplifier inputs sit at the source common mode: 0 V in copy A, VDD in copy B (both inputs of each
* copy at that level, no differential signal). PD falls at 10 us. After the sequencer has released
* MUTE the output common mode must be back at VDD/2: if the common-mode feedback cannot out-pull the
* input stage's extra current near a rail, the outputs stay latched there.
* The sources drive the inputs through 100 Ohm per side.
* Figures: ocm_err_vss_mv and ocm_err_vdd_mv, |output common mode - VDD/2| at 48 to 50 us, in mV;
* vd_vss_mv and vd_vdd_mv, the differential output there.
.include ../spice/papavol.spice
.include harness.inc

.param trel=10u
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
vlo lo 0 0
vhi hi 0 {vdd}
xsrca lo lo inpa inna papavol_source
xa inpa inna outpa outna vdd vss pd clk lo lo lo lo papavol
xloada outpa outna 0 papavol_load
xsrcb hi hi inpb innb papavol_source
xb inpb innb outpb outnb vdd vss pd clk lo lo lo lo papavol
xloadb outpb outnb 0 papavol_load

.control
set num_threads=1
* linear solver KLU (design notes, fourth round)
option klu
save outpa outna outpb outnb xa.mute xb.mute
tran 20n 50u 0 100n
let vh = @vdd[dc]
let cmav = v(outpa) + v(outna)
let cmbv = v(outpb) + v(outnb)
let vdav = v(outpa) - v(outna)
let vdbv = v(outpb) - v(outnb)
meas tran cma avg cmav from=48u to=50u
meas tran cmb avg cmbv from=48u to=50u
meas tran vda avg vdav from=48u to=50u
meas tran vdb avg vdbv from=48u to=50u
meas tran ma avg v(xa.mute) from=48u to=50u
meas tran mb avg v(xb.mute) from=48u to=50u
if (ma < vh/2) & (mb < vh/2)
  let ocm_err_vss_mv = 1000*abs(cma/2 - vh/2)
  let ocm_err_vdd_mv = 1000*abs(cmb/2 - vh/2)
  let vd_vss_mv = 1000*vda
  let vd_vdd_mv = 1000*vdb
  echo "ocm_err_vss_mv = $&ocm_err_vss_mv"
  echo "ocm_err_vdd_mv = $&ocm_err_vdd_mv"
  echo "vd_vss_mv = $&vd_vss_mv"
  echo "vd_vdd_mv = $&vd_vdd_mv"
else
  echo "wake_source_rails: MUTE not released by 48 us, no figure"
end
.endc
.end
