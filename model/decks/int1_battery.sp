int1_battery: bd_int1 level-shift and battery capacitances and the PMOS gate's own from charges, phi2 then phi1
.param mode=0 xin=0.5
.param dv = 0.2
.param vlevel = 0.02
.param t1 = 150n
.param tsw = 300n
.param t3 = 450n
.options reltol=1e-5 abstol=1e-13 rshunt=1e12

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Vmode   mode   0  {mode*vdd}

* phi2 until tsw, then phi1 (1 ns edges, 2 ns apart)
Vp2     p2     0  PWL(0 {vdd} {tsw} {vdd} {tsw+1n} 0)
Vp2d    p2d    0  PWL(0 {vdd} {tsw+1n} {vdd} {tsw+2n} 0)
Vp2b    p2b    0  PWL(0 0 {tsw} 0 {tsw+1n} {vdd})
Vp2db   p2db   0  PWL(0 0 {tsw+1n} 0 {tsw+2n} {vdd})
Vp1     p1     0  PWL(0 0 {tsw+4n} 0 {tsw+5n} {vdd})
Vp1d    p1d    0  PWL(0 0 {tsw+5n} 0 {tsw+6n} {vdd})
Vp1b    p1b    0  PWL(0 {vdd} {tsw+4n} {vdd} {tsw+5n} 0)
Vp1db   p1db   0  PWL(0 {vdd} {tsw+5n} {vdd} {tsw+6n} 0)
Vinp    inp    0  {vcm}
Vinn    inn    0  {vcm}
Vdp     dp     0  {vcm}
Vdn     dn     0  {vcm}
Vop     outp   0  {vcm}
Von     outn   0  {vcm}

* vctl, the header and footer gate, at the level above vcm
Vctl    vctl   0  {vcm+vlevel}

* summing nodes held at vcm, PMOS gates at the level above them; gpp steps up and gpn down by dv in
* phi2 (Cls + Cb on the summing node) and back in phi1 (Cls); a gate's current less its summing
* node's is the gate's capacitance to the rest of the cell
Vsp     sp     0  {vcm}
Vsn     sn     0  {vcm}
Vgpp    xdut.gpp  0  PWL(0 {vcm+vlevel} {t1} {vcm+vlevel} {t1+1n} {vcm+vlevel+dv} {t3} {vcm+vlevel+dv} {t3+1n} {vcm+vlevel})
Vgpn    xdut.gpn  0  PWL(0 {vcm+vlevel} {t1} {vcm+vlevel} {t1+1n} {vcm+vlevel-dv} {t3} {vcm+vlevel-dv} {t3+1n} {vcm+vlevel})

* charge meters, 1 V a pC, as in int1_ratio
Fqp     0      qsp  Vsp  1
Fqn     0      qsn  Vsn  1
Fqgp    0      qgp  Vgpp 1
Fqgn    0      qgn  Vgpn 1
Cqp     qsp    0    1p
Cqn     qsn    0    1p
Cqgp    qgp    0    1p
Cqgn    qgn    0    1p
.ic v(qsp)=0 v(qsn)=0 v(qgp)=0 v(qgn)=0

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1

.tran 0.1n 560n 0 0.5n
.csparam ta = {t1}
.csparam tc = {t3}
.csparam dv = {dv}

.control
save v(qsp) v(qsn) v(qgp) v(qgn)
run

* charge into each meter over 100 ns around each step, less the same span before: the summing
* nodes and the gates at the phi2 step, then at the phi1 step
let w = 100e-9
let cq = vector(8)
let k = 0
foreach meter qsp qsn qgp qgn qsp qsn qgp qgn
  let ts = ta
  if k > 3
    let ts = tc
  end
  let s0 = ts - w - 10e-9
  let s1 = ts - 10e-9
  let s2 = ts + w - 10e-9
  let v0 = 1e3
  let v1 = 1e3
  let v2 = 1e3
  meas tran v0 find v($meter) at=$&s0
  meas tran v1 find v($meter) at=$&s1
  meas tran v2 find v($meter) at=$&s2
  if abs(v0) > 100 | abs(v1) > 100 | abs(v2) > 100
    echo "Error: the charge into $meter at step $&k not measured"
    quit 1
  end
  let cq[k] = 1e-12*((v2 - v1) - (v1 - v0))/dv
  let k = k + 1
end

* as in int1_ratio, gpp up pushes charge through Cls (and Cb in phi2) into sp's meter and gpn down
* draws it from sn's; the phi1 step goes back, and each gate's meter carries the step's whole charge
let c2p = cq[0]
let c2n = -cq[1]
let clsp = -cq[4]
let clsn = cq[5]
let cbp = c2p - clsp
let cbn = c2n - clsn
let cgsp = cq[6] - clsp
let cgsn = -cq[7] - clsn
if vecmax(abs(cq)) < 1e-15
  echo "Error: no charge at the gate steps: no gp in the cell"
  quit 1
end
if clsp < 0 | clsn < 0 | cbp < 0 | cbn < 0 | cgsp < 0 | cgsn < 0
  echo "Error: a charge has the wrong sign, a half crossed (Cls $&clsp $&clsn, Cb $&cbp $&cbn, gate $&cgsp $&cgsn F)"
  quit 1
end
if clsp < 0.1e-12 | clsn < 0.1e-12 | cbp < 0.1e-12 | cbn < 0.1e-12
  echo "Error: a charge is far from the capacitors' (Cls $&clsp $&clsn, Cb $&cbp $&cbn F)"
  quit 1
end
let cls_pf = 1e12*(clsp + clsn)/2
let cb_pf = 1e12*(cbp + cbn)/2
let cgs_pf = 1e12*(cgsp + cgsn)/2
print cls_pf cb_pf cgs_pf
.endc
.end
