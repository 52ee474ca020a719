* papavol_amp: input-referred offset of one mismatch sample (MC_MM_SWITCH=1, .options seed=N);
* benches/cell/amp_run.sh amp_offset CORNER runs seeds 11..18 and prints each and their rms.
* 0 dB closed loop with ideal strings, source common mode VDD/2, no load current.
* vos_out = V(OUTP)-V(OUTN); input-referred = vos_out/2 (0 dB, noise gain 2). Each device is its own
* instance in the netlist, so each gets its own draw.
.param MC_MM_SWITCH=1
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
let vos = (v(outp) - v(outn))/2*1000
echo "vos_in_mv = $&vos"
.endc
.end
