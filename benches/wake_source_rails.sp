Papavol case: wake-up with the source at VSS and at VDD (papavol, sequencer as gate-level Icarus)
* During power-down MUTE and SHORT are high and nothing drives the outputs, so the outputs and the
* amplifier inputs sit at the source common mode, with no differential signal. After the sequencer has
* released MUTE the output common mode must be back at VDD/2: if the common-mode feedback cannot
* out-pull the input stage's extra current near a rail, the outputs stay latched there.
* One macro takes both cases in turn, because its sequencer runs one Icarus simulation a process: the
* source at 0 V with PD released at 10 us, then PD high again at 50 us while the source moves to VDD,
* and PD released at 120 us, after seven time constants of the strings and loads. The sources drive
* the inputs through 100 Ohm per side.
* Figures: ocm_err_vss_mv and ocm_err_vdd_mv, |output common mode - VDD/2| over the last 2 us of each
* case (48 to 50 us and 158 to 160 us), in mV; vd_vss_mv and vd_vdd_mv, the differential output there;
* pd_cm_vdd_mv, the output common mode's distance from VDD at the second release.
.include ../spice/papavol_cosim.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vpd pd 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 50u 0 50.001u {vdd} 120u {vdd} 120.001u 0)
vsrc src 0 pwl(0 0 50u 0 51u {vdd})
vlo lo 0 0
xsrc src src inp inn papavol_source
xdut inp inn outp outn vdd vss pd clk lo lo lo lo papavol
xload outp outn 0 papavol_load

.control
set num_threads=1
* trtol=1, as ngspice sets it with XSPICE devices
option klu trtol=1
save outp outn xdut.mute
tran 20n 160u 0 100n
let vh = @vdd[dc]
let cmv = v(outp) + v(outn)
let vdv = v(outp) - v(outn)
meas tran cma avg cmv from=48u to=50u
meas tran cmb avg cmv from=158u to=160u
meas tran cmpd avg cmv from=119u to=120u
meas tran vda avg vdv from=48u to=50u
meas tran vdb avg vdv from=158u to=160u
meas tran ma avg v(xdut.mute) from=48u to=50u
meas tran mb avg v(xdut.mute) from=158u to=160u
if (ma < vh/2) & (mb < vh/2)
  let ocm_err_vss_mv = 1000*abs(cma/2 - vh/2)
  let ocm_err_vdd_mv = 1000*abs(cmb/2 - vh/2)
  let vd_vss_mv = 1000*vda
  let vd_vdd_mv = 1000*vdb
  let pd_cm_vdd_mv = 1000*abs(cmpd/2 - vh)
  echo "ocm_err_vss_mv = $&ocm_err_vss_mv"
  echo "ocm_err_vdd_mv = $&ocm_err_vdd_mv"
  echo "vd_vss_mv = $&vd_vss_mv"
  echo "vd_vdd_mv = $&vd_vdd_mv"
  echo "pd_cm_vdd_mv = $&pd_cm_vdd_mv"
else
  echo "wake_source_rails: MUTE not released by the end of a case, no figure"
end
.endc
.end
