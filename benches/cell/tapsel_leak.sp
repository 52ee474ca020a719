* papavol_tapsel: off-switch leakage into VX, and VDD current with SEL9 high (power-down state).
* Copy L: SEL0 high, T0 at VX (the on switch carries nothing); T1..T8 and OUT (nine off switches) at
* one voltage. The leakage into VX is the current that leaves VX through its source, less its value with
* the off taps at VX (that removes what flows from VX to the rails, e.g. gmin). VX and the off taps each on
* 0.25, 0.375, 0.5, 0.625, 0.75 VDD. goff = the largest change of leakage over a tap step of VDD/8,
* divided by that step: the signal-dependent part (the rest is a DC offset, common to both sides in
* Step-error bound: an off-leakage conductance goff against the
* tap's source resistance Rth (at most Rin||Rf = 100 kOhm at tt, 110 kOhm at ss) shifts the gain by at
* most 8.686*goff*Rth dB (taken here with Rth = 110 kOhm, all nine off switches together); budget 0.005 dB.
* Copy P: SEL9 high, the rest low (PD state): VDD current of the cell (inverters and switch wells).
* NOTE: the netlist from scripts/netlist.sh (lvs_netlist) has no ad/as/pd/ps: junction leakage of the
* source/drain diodes is NOT in these figures, only channel (subthreshold, GIDL) leakage.
* Run: python3 scripts/bench.py benches/cell/tapsel_leak.sp --corner tt|ss|ff (the runner supplies models, corner and netlists).
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vxl vxl 0 {vdd/2}
vtoff toff 0 {vdd/2}
xl vxl toff toff toff toff toff toff toff toff toff vdd 0 0 0 0 0 0 0 0 0 vxl vdd 0 papavol_tapsel
vddp vddp 0 {vdd}
vop op 0 {vdd/2}
xp op op op op op op op op op op 0 0 0 0 0 0 0 0 0 vddp op vddp 0 papavol_tapsel

.control
set num_threads=1
* VX and the nine off taps both within VDD/4..3VDD/4 (the range the switches are specified for)
let fr = vector(5)
let fr[0] = 0.25
let fr[1] = 0.375
let fr[2] = 0.5
let fr[3] = 0.625
let fr[4] = 0.75
* every vector used after an analysis is made here first (in the const plot, visible from every plot)
let imax = 0
let gmax = 0
let i0 = 0
let il = vector(5)
let k = 0
let vt = 0
let vb = 0
let ilp = 0
let g = 0
let ihi = 0
let ipd = 0
let i = 0
while i < 5
  let vb = fr[i]*vddc
  alter vxl dc = $&vb
  alter vtoff dc = $&vb
  op
  let i0 = i(vxl)
  let k = 0
  while k < 5
    let vt = fr[k]*vddc
    alter vtoff dc = $&vt
    op
    let il[k] = i(vxl) - i0
    let ilp = il[k]*1e12
    echo "VX = $&vb, off taps at $&vt: leakage into VX = $&ilp pA"
    if abs(il[k]) > imax
      let imax = abs(il[k])
    end
    if k > 0
      let g = abs((il[k] - il[k-1])/(0.125*vddc))
      if g > gmax
        let gmax = g
      end
    end
    let k = k + 1
  end
  let i = i + 1
end
let imax_pa = imax*1e12
let gmax_ps = gmax*1e12
let err_db = 8.686*gmax*110e3
echo "leak_vx_max_pa = $&imax_pa"
echo "leak_goff_max_ps = $&gmax_ps"
echo "leak_step_err_bound_db = $&err_db"
* outside the range: off taps at 0.85 VDD with VX at 3VDD/4 (off lvt PMOS at Vsg = -0.15 VDD)
let vb = 0.75*vddc
let vt = 0.85*vddc
alter vxl dc = $&vb
alter vtoff dc = $&vb
op
let i0 = i(vxl)
alter vtoff dc = $&vt
op
let ihi = (i(vxl) - i0)*1e12
echo "leak_vx_taps_at_0p85vdd_pa = $&ihi"
op
let ipd = -i(vddp)*1e12
echo "ivdd_sel9_pa = $&ipd"
.endc
.end
