int1_drop: bd_int1 header drop and PMOS ceiling at the balanced output, PMOS gates at vctl (schematic: reads vdsat)
.param mode=0 xin=0.5
.options rshunt=1e12

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Vmode   mode   0  {mode*vdd}
Vip     inp    0  {vcm}
Vin     inn    0  {vcm}
Vdp     dp     0  {vcm}
Vdn     dn     0  {vcm}

* phi2 held: CS1 on the summing nodes, the battery across the level shift
Vp2     p2     0  {vdd}
Vp2d    p2d    0  {vdd}
Vp2b    p2b    0  0
Vp2db   p2db   0  0
Vp1     p1     0  0
Vp1d    p1d    0  0
Vp1b    p1b    0  {vdd}
Vp1db   p1db   0  {vdd}

* summing nodes and outputs at vcm; vctl swept, each PMOS gate held at vctl (vb = vctl)
Vsp     sp     0  {vcm}
Vsn     sn     0  {vcm}
Vop     outp   0  {vcm}
Von     outn   0  {vcm}
Vctl    vctl   0  {vcm}
Vgp     xdut.gpp  vctl  0
Vgn     xdut.gpn  vctl  0

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1

.control
* balance: the outputs' sources carry no current
dc vctl 0.2 1.6 0.002
let iout = i(vop) + i(von)
meas dc vbal when iout=0
if length(vbal) < 1
  echo "Error: no balance between vctl = 0.2 and 1.6 V"
  quit 1
end
alter vctl dc = $&vbal
op
* the group that carries most of the current: group 1 in Mode B, group 2 in Mode A
if mode > 0.5
  let h = v(xdut.h1)
  let dsat_h = abs(@m.xdut.xh1.msky130_fd_pr__pfet_01v8[vdsat])
  let dsat_p = abs(@m.xdut.xp1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
else
  let h = v(xdut.h2)
  let dsat_h = abs(@m.xdut.xh2a.msky130_fd_pr__pfet_01v8[vdsat])
  let dsat_p = abs(@m.xdut.xp2pa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
end
let drop_v = v(vdd) - h
let vsg_v = h - v(vctl)
let dsat_h_v = dsat_h
let ceiling_v = h - dsat_p
let vctl_v = v(vctl)
let idd_ua = -i(vdd)*1e6
print vctl_v drop_v dsat_h_v vsg_v ceiling_v idd_ua
.endc
.end
