* papavol_amp: THD at 1 kHz, 0 dB (ideal strings, n=334), 2 Vpp differential out, load 10k || 20 pF
* differential only (cl=0), source common mode VDD/2. Runs 4 ms and analyses the last 1 ms (whole
* period) with ngspice's fourier (harmonics 1..9; THD over 2..9).
.include amp_harness.sp
.option reltol=1e-5 abstol=1e-13 vntol=1e-8
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
VINP INP 0 dc {vdd/2} sin({vdd/2} 0.5 1k)
VINN INN 0 dc {vdd/2} sin({vdd/2} -0.5 1k)
X1 INP INN OUTP OUTN VIP VIN VDD 0 PD SHORT amp_dut n=334 cl=0
.control
set num_threads=1
set nfreqs=9
tran 0.2u 4m 2.9m 0.2u
let vd = v(outp)-v(outn)
linearize vd
fourier 1k vd
meas tran vpk max vd from=3m to=4m
echo "vout_diff_peak = $&vpk"
.endc
.end
