Papavol bode: differential gain against frequency for every code (papavol_core; a datasheet curve)
.include ../spice/papavol_core.spice
.include harness.inc

vdd vdd 0 {vdd}
vss vss 0 0
vinp sp 0 dc {vdd/2} ac 0.5
vinn sn 0 dc {vdd/2} ac 0.5 180
xsrc sp sn inp inn papavol_source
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
set wr_singlescale
let vh = @vdd[dc]
compose b3 values 0 0 0 0 0 0 0 0 1
compose b2 values 0 0 0 0 1 1 1 1 0
compose b1 values 0 0 1 1 0 0 1 1 0
compose b0 values 0 1 0 1 0 1 0 1 0
let k = 0
while k < 9
  alter vc3 dc = vh*const.b3[k]
  alter vc2 dc = vh*const.b2[k]
  alter vc1 dc = vh*const.b1[k]
  alter vc0 dc = vh*const.b0[k]
  ac dec 10 10 100meg
  let gdb = db(v(outp) - v(outn))
  wrdata bode_$&k gdb
  let g3 = gdb[0] - 3
  meas ac f3 when gdb = $&g3 fall=1
  let f3k = f3/1e3
  echo "f3db_khz_$&k = $&f3k"
  let k = k + 1
end
.endc
.end
