* papavol_amp: input-referred offset over a few mismatch samples (MC_MM_SWITCH=1, fixed seeds),
* 0 dB closed loop with ideal strings, source common mode VDD/2, no load current.
* vos_out = V(OUTP)-V(OUTN); input-referred = vos_out/2 (0 dB, noise gain 2). Each device is its own
* instance in the netlist, so each gets its own draw.
.include /tmp/papavol_corners/tt.spice
.param MC_MM_SWITCH=1
.include build/netlist/papavol_amp.spice
.include benches/cell/amp_harness.sp
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
VINP INP 0 {vdd/2}
VINN INN 0 {vdd/2}
X1 INP INN OUTP OUTN VIP VIN VDD 0 PD SHORT amp_dut n=334
.control
set num_threads=1
let ns = 8
let vos = vector(ns)
let k = 0
while k < ns
  let sd = 11 + k
  set rndseed = $&sd
  reset
  op
  let vos[k] = (v(outp) - v(outn))/2*1000
  let vk = vos[k]
  echo "sample $&k seed $&sd: vos_in_mv = $&vk"
  let k = k + 1
end
let sig = sqrt(mean(vos*vos))
let mx = vecmax(abs(vos))
echo "vos_in_rms_mv = $&sig"
echo "vos_in_max_mv = $&mx"
.endc
.end
