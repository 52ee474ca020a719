* papavol_amp: supply current in power-down (PD = 1, SHORT = 1, bias currents off), source common mode
* VDD/2, 0 dB strings and load; also the output voltages (held by the strings and SHORT).
.include amp_harness.sp
VDD VDD 0 {vdd}
VPD PD 0 {vdd}
VSH SHORT 0 {vdd}
VINP INP 0 {vdd/2}
VINN INN 0 {vdd/2}
X1 INP INN OUTP OUTN VIP VIN VDD 0 PD SHORT amp_dut n=334 kb=0
.control
set num_threads=1
op
let ipd = -i(vdd)*1e9
echo "ipd_amp_na = $&ipd"
let vop = v(outp)
let von = v(outn)
echo "pd_voutp = $&vop"
echo "pd_voutn = $&von"
.endc
.end
