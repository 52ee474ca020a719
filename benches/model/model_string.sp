Papavol model: the string and its tap selector as the feedback network of each code (papavol_string, papavol_tapsel)
* VX held at VDD/2 by an ideal source stands for the amplifier's virtual ground. Copy a has 1 V AC at
* IN, copy b 1 V AC at OUT; the current into VX is y_in (a) and y_f (b) of the selected tap.
* All DC levels at VDD/2, as in the gains bench. 1 Hz gives the resistances, 1 kHz the gains.
vdd vdd 0 {vdd}
vss vss 0 0
vina ina 0 dc {vdd/2} ac 1
vouta outa 0 dc {vdd/2}
vxa vxa 0 dc {vdd/2}
vinb inb 0 dc {vdd/2}
voutb outb 0 dc {vdd/2} ac 1
vxb vxb 0 dc {vdd/2}
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
vs6 s6 0 0
vs7 s7 0 0
vs8 s8 0 0
vs9 s9 0 0
xsa ina outa ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 vss papavol_string
xta ta0 ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 outa s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 vxa vdd vss papavol_tapsel
xsb inb outb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 vss papavol_string
xtb tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 outb s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 vxb vdd vss papavol_tapsel

.control
set num_threads=1
set numdgt=10
let vh = @vdd[dc]
let k = 0
while k < 9
  alter vs$&k dc = vh
  ac lin 1 1 1
  let rin$&k = 1/real(i(vxa))
  let rf$&k = 1/real(i(vxb))
  print rin$&k rf$&k
  ac lin 1 1k 1k
  let yin_re$&k = real(i(vxa))
  let yin_im$&k = imag(i(vxa))
  let yf_re$&k = real(i(vxb))
  let yf_im$&k = imag(i(vxb))
  print yin_re$&k yin_im$&k yf_re$&k yf_im$&k
  alter vs$&k dc = 0
  let k = k + 1
end
.endc
.end
