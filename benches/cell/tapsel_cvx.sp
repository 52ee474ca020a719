* papavol_tapsel: capacitance that the switches add at VX, from the admittance at 1 kHz, with every
* tap and OUT at AC ground (DC at the same voltage as VX). Copy A: SEL0 high (one switch on, nine off),
* copy B: all SEL low (ten off). c_off = C_B/10, c_on = C_A - 9 c_off. At VX = VDD/4, VDD/2, 3VDD/4.
* NOTE: the netlist from scripts/netlist.sh (lvs_netlist) has no ad/as/pd/ps, so the source/drain
* junction capacitance is NOT in these figures (gate and overlap capacitance only).
* Run: python3 scripts/bench.py benches/cell/tapsel_cvx.sp --corner tt|ss|ff (the runner supplies models, corner and netlists).
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vt t 0 {vdd/2}
vxa vxa 0 dc {vdd/2} ac 1
vxb vxb 0 dc {vdd/2} ac 1
xa t t t t t t t t t t vdd 0 0 0 0 0 0 0 0 0 vxa vdd 0 papavol_tapsel
xb t t t t t t t t t t 0 0 0 0 0 0 0 0 0 0 vxb vdd 0 papavol_tapsel

.control
set num_threads=1
let fr = vector(3)
let fr[0] = 0.25
let fr[1] = 0.5
let fr[2] = 0.75
let i = 0
while i < 3
  let f = fr[i]
  let vb = f*vddc
  alter vt dc = $&vb
  alter vxa dc = $&vb
  alter vxb dc = $&vb
  ac lin 1 1k 1k
  let ca = imag(-i(vxa))/(2*pi*1000)*1e15
  let cb = imag(-i(vxb))/(2*pi*1000)*1e15
  let coff = cb/10
  let con = ca - 9*coff
  let pct = f*100
  echo "cvx_total_ff_at$&pct = $&ca"
  echo "cvx_off_ff_at$&pct = $&coff"
  echo "cvx_on_ff_at$&pct = $&con"
  let i = i + 1
end
.endc
.end
