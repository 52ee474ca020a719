* papavol_amp: output common-mode recovery from the rails (review case): source common mode vs at 0 or
* VDD, outputs started at 0 or VDD (.ic), 0 dB (n=334) and mute (n=0); prints the output common mode
* after 40 us and 100 us. Must return to about VDD/2.
.include amp_harness.sp
.param vs=0 vo0=0 n=334
VDD VDD 0 {vdd}
VPD PD 0 0
VSH SHORT 0 0
VINP INP 0 {vs}
VINN INN 0 {vs}
X1 INP INN OUTP OUTN VIP VIN VDD 0 PD SHORT amp_dut n={n}
.ic v(outp)={vo0} v(outn)={vo0}
.control
set num_threads=1
let vddv = @VDD[dc]
foreach nn 334 0
  foreach vsv 0 1
    foreach vov 0 1
      let a = $vsv*vddv
      let b = $vov*vddv
      alterparam vs = $&a
      alterparam vo0 = $&b
      alterparam n = $nn
      reset
      tran 20n 100u uic
      let vcmo = (v(outp)+v(outn))/2
      meas tran cm40 find vcmo at=40u
      meas tran cm100 find vcmo at=100u
      echo "rail n=$nn vs=$vsv*VDD vo0=$vov*VDD: vocm_40us = $&cm40 vocm_100us = $&cm100"
      destroy all
    end
  end
end
.endc
.end
