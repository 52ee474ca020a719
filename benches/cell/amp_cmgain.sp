* papavol_amp: closed-loop 0 dB gain at 1 kHz (ideal strings, 5k switch, 10k || 20 pF + 20 pF per side)
* with the source common mode at VDD/2, 0.1 VDD and 0.9 VDD (review R7). Prints each and the change.
.include amp_harness.sp
.param vs=0.9
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
VINP INP 0 dc {vs} ac 0.5
VINN INN 0 dc {vs} ac -0.5
X1 INP INN OUTP OUTN VIP VIN VDD 0 PD SHORT amp_dut n=334
.control
set num_threads=1
let vddv = @VDD[dc]
let v1 = 0.5*vddv
alterparam vs = $&v1
reset
ac lin 1 1k 1k
let g50 = db(v(outp)-v(outn))
let vc = (v(outp)+v(outn))/2
let v2 = 0.1*vddv
alterparam vs = $&v2
reset
op
ac lin 1 1k 1k
let g10 = db(v(outp)-v(outn))
let cm10 = op1.v(outp)/2 + op1.v(outn)/2
let v3 = 0.9*vddv
alterparam vs = $&v3
reset
op
ac lin 1 1k 1k
let g90 = db(v(outp)-v(outn))
let cm90 = op2.v(outp)/2 + op2.v(outn)/2
let gm50 = ac1.g50
let g10 = ac2.g10
let cm10 = ac2.cm10
let d10 = g10 - gm50
let d90 = g90 - gm50
echo "gain_db_vs50 = $&gm50"
echo "gain_db_vs10 = $&g10"
echo "gain_db_vs90 = $&g90"
echo "dgain_db_vs10 = $&d10"
echo "dgain_db_vs90 = $&d90"
echo "vocm_vs10 = $&cm10"
echo "vocm_vs90 = $&cm90"
.endc
.end
