Papavol gains: the 1 kHz gain of every code and the step error (papavol_core)
* Specification row step error; one circuit, one mismatch draw, the code changed with alter. Mute is the
* mute bench's.
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
* source: common mode VDD/2, 1 V differential AC (0.5 V on each input, in antiphase), 100 Ohm per side
vinp sp 0 dc {vdd/2} ac 0.5
vinn sn 0 dc {vdd/2} ac 0.5 180
xsrc sp sn inp inn papavol_source
* load: 10 kOhm || 20 pF between the outputs, 20 pF from each to VSS
xload outp outn 0 papavol_load
vpd pd 0 0
vshort short 0 0
vmute mute 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xdut inp inn outp outn vdd vss pd c3 c2 c1 c0 mute short bok papavol_core

.control
set num_threads=1
* Take the operating points from gmin stepping at once, because the first Newton iteration never
* converges on this core; ngspice falls back to a transient operating point where gmin stepping fails.
option noopiter klu
let vh = @vdd[dc]
compose b3 values 0 0 0 0 0 0 0 0 1
compose b2 values 0 0 0 0 1 1 1 1 0
compose b1 values 0 0 1 1 0 0 1 1 0
compose b0 values 0 1 0 1 0 1 0 1 0
let g = vector(9)
let k = 0
while k < 9
  alter vc3 dc = vh*const.b3[k]
  alter vc2 dc = vh*const.b2[k]
  alter vc1 dc = vh*const.b1[k]
  alter vc0 dc = vh*const.b0[k]
  ac lin 1 1k 1k
  let const.g[k] = db(v(outp) - v(outn))
  let gk = const.g[k]
  echo "g$&k = $&gk"
  let k = k + 1
end
let se = 0
let k = 0
while k < 8
  let e = abs(const.g[k] - const.g[k+1] - 3)
  if e > se
    let se = e
  end
  let k = k + 1
end
echo "| code | gain, dB | step to next, dB | step error, dB |"
let k = 0
while k < 9
  let gk = const.g[k]
  if k < 8
    let st = const.g[k] - const.g[k+1]
    let er = abs(st - 3)
    echo "| $&k | $&gk | $&st | $&er |"
  else
    echo "| $&k | $&gk | | |"
  end
  let k = k + 1
end
echo "step_error_db = $&se"
.endc
.end
