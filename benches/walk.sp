Papavol walk: the whole macro wakes, then VOCTL walks the codes through its register (papavol, sequencer as gate-level Icarus)
* Specification rows function and function_tt. Code k (0..8) holds from 40 + 14k us: the source is
* +0.5 V differential for 8 us, then -0.5 V for 6 us, and the gain is the change of the settled output
* over the change of the source (the offset drops out). The mute codes 1001..1111 follow, 6 us each.
.include ../spice/papavol_cosim.spice
.include pins.inc
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
* digital pins through kit buffers: 1 MHz clock, PD released at 5 us, VOCTL walked
vclka clka 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vpda pda 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
vv3a v3a 0 pwl(0 0 152u 0 152.001u {vdd})
vv2a v2a 0 pwl(0 0 96u 0 96.001u {vdd} 152u {vdd} 152.001u 0 184u 0 184.001u {vdd})
vv1a v1a 0 pwl(0 0 68u 0 68.001u {vdd} 96u {vdd} 96.001u 0 124u 0 124.001u {vdd} 152u {vdd} 152.001u 0
+ 172u 0 172.001u {vdd} 184u {vdd} 184.001u 0 196u 0 196.001u {vdd})
vv0a v0a 0 pwl(0 0 54u 0 54.001u {vdd} 68u {vdd} 68.001u 0 82u 0 82.001u {vdd} 96u {vdd} 96.001u 0
+ 110u 0 110.001u {vdd} 124u {vdd} 124.001u 0 138u 0 138.001u {vdd} 152u {vdd} 152.001u 0 166u 0
+ 166.001u {vdd} 172u {vdd} 172.001u 0 178u 0 178.001u {vdd} 184u {vdd} 184.001u 0 190u 0 190.001u {vdd}
+ 196u {vdd} 196.001u 0 202u 0 202.001u {vdd})
xpclk clka clk vdd vss papavol_pin
xppd pda pd vdd vss papavol_pin
xpv3 v3a v3 vdd vss papavol_pin
xpv2 v2a v2 vdd vss papavol_pin
xpv1 v1a v1 vdd vss papavol_pin
xpv0 v0a v0 vdd vss papavol_pin
* source: 0.5 V differential at VDD/2 common mode, its sign swapped 8 us into each code; 100 Ohm per side
vinp sp 0 pulse({vdd/2+0.25} {vdd/2-0.25} 48u 100n 100n 5.9u 14u)
vinn sn 0 pulse({vdd/2-0.25} {vdd/2+0.25} 48u 100n 100n 5.9u 14u)
xsrc sp sn inp inn papavol_source
xdut inp inn outp outn vdd vss pd clk v3 v2 v1 v0 papavol
* load: 10 kOhm || 20 pF between the outputs, 20 pF from each to VSS
xload outp outn 0 papavol_load

.control
set num_threads=1
* trtol=1, as ngspice sets it with XSPICE devices
option klu trtol=1
save outp outn xdut.mute
* largest step 100 ns: the clock's edges set the step where the logic moves; the figures are 2 us averages
tran 20n 208u 0 100n
let vd = v(outp) - v(outn)
let vh = @vdd[dc]
meas tran tmute when v(xdut.mute) = 0.9 fall=last
if tmute > 39u
  echo "walk: MUTE not released by 39 us ($&tmute s), no figure"
  quit 1
end
let g = vector(9)
let k = 0
while k < 9
  let ta = 46e-6 + 14e-6*k
  let tb = 48e-6 + 14e-6*k
  let tc = 52e-6 + 14e-6*k
  let td = 54e-6 + 14e-6*k
  meas tran vp avg vd from=$&ta to=$&tb
  meas tran vn avg vd from=$&tc to=$&td
  let g[k] = db(abs(vp - vn))
  let gk = g[k]
  echo "g$&k = $&gk"
  let k = k + 1
end
let se = 0
let k = 0
while k < 8
  let er = abs(g[k] - g[k+1] - 3)
  if er > se
    let se = er
  end
  let k = k + 1
end
* mute codes: the largest settled output over the last 2 us of each, against the 0.5 V source
let mu = 0
let j = 0
while j < 7
  let ta = 170e-6 + 6e-6*j
  let tb = 172e-6 + 6e-6*j
  meas tran vm avg vd from=$&ta to=$&tb
  if abs(vm) > mu
    let mu = abs(vm)
  end
  let j = j + 1
end
let mute_db = db(mu/0.5)
let mute_mv = 1000*mu
echo "mute_out_mv = $&mute_mv"
echo "mute_db = $&mute_db"
echo "step_error_db = $&se"
.endc
.end
