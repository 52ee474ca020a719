* papavol_amp: input-referred differential noise (open loop, as amp_ol.sp): output noise of
* V(OUTP,OUTN) divided by the differential gain |A|, at 100 Hz, 300 Hz, 1 kHz, 10 kHz; flicker corner
* = frequency where the density is sqrt(2) x its 10 kHz (white) value.
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
Ibn VDD IBN 4u
Ibp IBP 0 4u
VAP AP 0 dc 0 ac 0.5
VAN AN 0 dc 0 ac -0.5
CBP AP VIP 1
CBN AN VIN 1
RBP OUTN VIP 1G
RBN OUTP VIN 1G
Xdut VIP VIN OUTP OUTN IBN IBP PD SHORT VDD 0 papavol_amp
RL OUTP OUTN 10k
CLD OUTP OUTN 20p
.control
set num_threads=1
ac dec 20 10 100k
let a = abs((v(outp)-v(outn))/(v(vip)-v(vin)))
noise v(outp,outn) vap dec 20 10 100k
setplot noise1
let vin_n = onoise_spectrum/ac1.a*1e9
* both sweeps are dec 20 from 10 Hz: index 20 = 100 Hz, 30 = 316 Hz, 40 = 1 kHz, 60 = 10 kHz
let f = frequency
let n100 = vin_n[20]
let n300 = vin_n[30]
let n1k = vin_n[40]
let n10k = vin_n[60]
let lim = n10k*sqrt(2)
let k = 0
let fcorner = 0
while k < length(vin_n)
  if vin_n[k] > lim
    let fcorner = f[k]
  end
  let k = k + 1
end
echo "vn_in_100hz_nv = $&n100"
echo "vn_in_316hz_nv = $&n300"
echo "vn_in_1khz_nv = $&n1k"
echo "vn_in_10khz_nv = $&n10k"
echo "flicker_corner_hz = $&fcorner"
.endc
.end
