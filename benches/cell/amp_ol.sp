* papavol_amp: open-loop differential gain and gain-bandwidth, load 10k || 20 pF diff + 20 pF per side.
* DC: VIP is tied to OUTN and VIN to OUTP through 1 GOhm (inverting unity DC feedback, input CM = output
* CM); AC: +-0.5 V through 1 F. A = (OUTP-OUTN)/(VIP-VIN). Cf (inside the cell) stays connected to the
* driven inputs, so it only loads the outputs.
.param kb=1 cl=20p
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
Ibn VDD IBN {4u*kb}
Ibp IBP 0 {4u*kb}
VAP AP 0 dc 0 ac 0.5
VAN AN 0 dc 0 ac -0.5
CBP AP VIP 1
CBN AN VIN 1
RBP OUTN VIP 1G
RBN OUTP VIN 1G
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD 0 papavol_amp
RL OUTP OUTN 10k
CLD OUTP OUTN 20p
CLP OUTP 0 {cl}
CLN OUTN 0 {cl}
.control
set num_threads=1
op
let ivdd = -i(vdd)*1e6
echo "ivdd_ua = $&ivdd"
ac dec 40 1 1g
let a = (v(outp)-v(outn))/(v(vip)-v(vin))
let adb = db(a)
let aph = 180/pi*cph(a)
meas ac a0 find adb at=1
meas ac a3k find adb at=3k
meas ac gbw when adb=0
let gbwm = gbw/1e6
echo "a0_db = $&a0"
echo "a3k_db = $&a3k"
echo "ugf_mhz = $&gbwm"
meas ac f3db when adb={a0-3}
let gbwp = f3db*10^(a0/20)/1e6
echo "gbw_product_mhz = $&gbwp"
meas ac ph_ugf find aph at=gbw
echo "phase_at_ugf_deg = $&ph_ugf"
.endc
.end
