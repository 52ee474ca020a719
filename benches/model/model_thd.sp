Papavol model: papavol_amp closed at 0 dB by its strings, 1 kHz, 2 Vpp differential out (papavol_amp, papavol_bias, papavol_string)
* The record for the distortion polynomial. Code 0000's taps wired straight to the amplifier inputs
* (the tap switch carries no signal current); source 0.5 V peak on each side through 100 Ohm, load of
* the THD bench (10 kOhm || 20 pF between the outputs). One period after 0.25 ms of settling,
* resampled every 0.25 us.
.include ../harness.inc
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vsh short 0 0
vinp srcp 0 dc {vdd/2} sin({vdd/2} 0.5 1k)
vinn srcn 0 dc {vdd/2} sin({vdd/2} -0.5 1k)
xsrc srcp srcn inp inn papavol_source
xbias pd ibn ibp bok vdd vss papavol_bias
xamp vip vin outp outn ibn ibp pd short vdd vss papavol_amp
xsp inp outn vip tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 vss papavol_string
xsn inn outp vin tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 vss papavol_string
xload outp outn papavol_spec_load
.option noinit

.control
set num_threads=1
save outp outn
tran 0.25u 1.25m 0.25m 0.25u
linearize outp outn
let vd = v(outp) - v(outn)
wrdata thd_record.txt vd
echo "thd_done = 1"
.endc
.end
