Papavol logic guard: the routed papavol_ctrl as transistors beside its gate-level Icarus run
* Both copies get the same pins: CLK at 1 MHz with linear edges of tedge (10 to 90%), PD released at
* 0.2 us with BOK high, and VOCTL through 0110, 0101, a one-sample glitch to 1000, and 1010. The
* sequence then gives CODE 0110 at 4.5 us, 0101 at 7.5 us and 1010 at 12.5 us, SHORT's release at
* 9.5 us and MUTE's at 13.5 us. edges_differ counts the MUTE, SHORT and CODE edges of the transistor
* copy that are missing from the Icarus copy or more than 0.1 us from it, and the Icarus edges that the
* transistor copy lacks; a start at different levels counts as one.
.include ../build/logic/papavol_ctrl.spice
.include ../build/logic/papavol_ctrl_cosim.spice
.include pins.inc

.param tedge=10n
vdd vdd 0 {vdd}
vss vss 0 0

* CLK straight to the pins, its 50% crossings at 0.5 us and 1 us in each period
vclk clk 0 pulse(0 {vdd} {0.5u-0.625*tedge} {1.25*tedge} {1.25*tedge} {0.5u-1.25*tedge} 1u)
* the other pins through kit buffers
vpd pda 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
vbok boka 0 {vdd}
vv3 v3a 0 pwl(0 0 8.2u 0 8.201u {vdd} 8.7u {vdd} 8.701u 0 10.2u 0 10.201u {vdd})
vv2 v2a 0 pwl(0 {vdd} 8.2u {vdd} 8.201u 0 8.7u 0 8.701u {vdd} 10.2u {vdd} 10.201u 0)
vv1 v1a 0 pwl(0 {vdd} 5.2u {vdd} 5.201u 0 10.2u 0 10.201u {vdd})
vv0 v0a 0 pwl(0 0 5.2u 0 5.201u {vdd} 8.2u {vdd} 8.201u 0 8.7u 0 8.701u {vdd} 10.2u {vdd} 10.201u 0)

xppd pda pd vdd vss papavol_pin
xpbok boka bok vdd vss papavol_pin
xpv3 v3a v3 vdd vss papavol_pin
xpv2 v2a v2 vdd vss papavol_pin
xpv1 v1a v1 vdd vss papavol_pin
xpv0 v0a v0 vdd vss papavol_pin

xt clk pd bok v3 v2 v1 v0 t_c3 t_c2 t_c1 t_c0 t_mute t_short vdd vss papavol_ctrl
xi clk pd bok v3 v2 v1 v0 i_c3 i_c2 i_c1 i_c0 i_mute i_short vdd vss papavol_ctrl_cosim

* outputs: the wire estimate and the tap decoder's or SHORT switch's gate
ct3 t_c3 0 20f
ct2 t_c2 0 20f
ct1 t_c1 0 20f
ct0 t_c0 0 20f
ctm t_mute 0 20f
cts t_short 0 20f
ci3 i_c3 0 20f
ci2 i_c2 0 20f
ci1 i_c1 0 20f
ci0 i_c0 0 20f
cim i_mute 0 20f
cis i_short 0 20f

.control
set num_threads=1
* trtol=1 and a 0.5 ns largest step: with a slow CLK edge the transistor flip-flops take a wrong state
* at longer steps. abstol 100 pA: at 1 pA (the default) and at 10 pA at ff, with a 10 ns CLK edge,
* the step collapsed at a VOCTL edge ("timestep too small"), an ideal source's current never meeting
* the tolerance.
option klu trtol=1 abstol=1e-10
save clk t_c3 t_c2 t_c1 t_c0 t_mute t_short i_c3 i_c2 i_c1 i_c0 i_mute i_short
tran 0.1n 13.6u 0 0.5n
let vm = @vdd[dc]/2

* compare the edges of each output, paired in order
let differ = 0
let total = 0
foreach s mute short c3 c2 c1 c0
  let dt = v(t_$s) gt vm
  let di = v(i_$s) gt vm
  let last = length(dt) - 1
  let before = last - 1
  let nt = floor(last*mean(abs(dt[1,$&last] - dt[0,$&before])) + 0.5)
  let ni = floor(last*mean(abs(di[1,$&last] - di[0,$&before])) + 0.5)
  let bad = abs(nt - ni) + abs(dt[0] - di[0])
  let pairs = nt
  if ni lt nt
    let pairs = ni
  end
  let k = 1
  while k le pairs
    meas tran edge_t when v(t_$s)=$&vm cross=$&k
    meas tran edge_i when v(i_$s)=$&vm cross=$&k
    let gap_ns = 1e9*(edge_t - edge_i)
    let at_us = 1e6*edge_i
    echo "$s edge $&k at $&at_us us: transistors minus Icarus $&gap_ns ns"
    if abs(edge_t - edge_i) gt 0.1u
      let bad = bad + 1
    end
    let k = k + 1
  end
  echo "$s: $&nt edges as transistors, $&ni in Icarus, $&bad differ"
  let differ = differ + bad
  let total = total + ni
end

* the edge as the pins see it
let v10 = 0.2*vm
let v90 = 1.8*vm
meas tran tc10 when v(clk)=$&v10 rise=3
meas tran tc90 when v(clk)=$&v90 rise=3
let clk_rise_ns = 1e9*(tc90 - tc10)
echo "edges_differ = $&differ"
echo "edges_icarus = $&total"
echo "clk_rise_ns = $&clk_rise_ns"
.endc
.end
