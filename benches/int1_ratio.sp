int1_ratio: bd_int1 CI1/CS1 from charges, summing nodes held at vcm, p2 closed
.param mode=0 xin=0.5
.param dv = 0.2
.param t1 = 100n
.param t2 = 300n
.options reltol=1e-5 abstol=1e-13 rshunt=1e12

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Vmode   mode   0  {mode*vdd}

* phi2 held closed, phi1 open
Vp2     p2     0  {vdd}
Vp2d    p2d    0  {vdd}
Vp2b    p2b    0  0
Vp2db   p2db   0  0
Vp1     p1     0  0
Vp1d    p1d    0  0
Vp1b    p1b    0  {vdd}
Vp1db   p1db   0  {vdd}
Vinp    inp    0  {vcm}
Vinn    inn    0  {vcm}

* summing nodes held at vcm: their currents carry the charges
Vsp     sp     0  {vcm}
Vsn     sn     0  {vcm}

* vctl held at the balance that the deck finds first; the PMOS gates held at vctl - vcm above the
* summing nodes, the battery's level, so the PMOS sits where it works. In band the battery holds
* gp - sp, so the charge through the PMOS's drain-gate capacitance reaches sp, where a single step
* with gp floating would pass it through the level shift's divider.
Vctl    vctl   0  {vcm}
Egpp    gpl    sp  vctl  vcm  1
Egpn    gnl    sn  vctl  vcm  1
Vgpp    xdut.gpp  gpl  0
Vgpn    xdut.gpn  gnl  0

* charge meters, 1 V a pC: a current's integral in ngspice misses up to half a step of each jump
Fqp     0      qsp  Vsp  1
Fqn     0      qsn  Vsn  1
Fqgp    0      qgp  Vgpp 1
Fqgn    0      qgn  Vgpn 1
Cqp     qsp    0    1p
Cqn     qsn    0    1p
Cqgp    qgp    0    1p
Cqgn    qgn    0    1p
.ic v(qsp)=0 v(qsn)=0 v(qgp)=0 v(qgn)=0

* outputs step at t1 (CI1), then the CS1 bottom plates at t2 (CS1)
Vop     outp   0  PWL(0 {vcm} {t1} {vcm} {t1+1n} {vcm+dv})
Von     outn   0  PWL(0 {vcm} {t1} {vcm} {t1+1n} {vcm-dv})
Vdp     dp     0  PWL(0 {vcm} {t2} {vcm} {t2+1n} {vcm+dv})
Vdn     dn     0  PWL(0 {vcm} {t2} {vcm} {t2+1n} {vcm-dv})

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1

.tran 0.1n 400n 0 0.5n
.csparam ta = {t1}
.csparam tb = {t2}
.csparam dv = {dv}

.control
* balance: the held outputs' sources carry no current
* the meters, integrators with no DC path, are off for the sweep
save vop#branch von#branch
alter fqp gain = 0
alter fqn gain = 0
alter fqgp gain = 0
alter fqgn gain = 0
dc vctl 0.2 1.7 0.002
let iout = i(vop) + i(von)
let vbal = -1
meas dc vbal when iout=0
if vbal < 0
  echo "Error: no balance of the outputs between vctl = 0.2 and 1.7 V"
  quit 1
end
alter vctl dc = $&vbal
alter fqp gain = 1
alter fqn gain = 1
alter fqgp gain = 1
alter fqgn gain = 1
let vctl_v = vbal
set vctl_t = "$&vctl_v"
save v(qsp) v(qsn) v(qgp) v(qgn)
run

* charge into each held summing node over 100 ns around each step, less the same span before:
* sp and sn at the outputs' step (CI), then at the DAC levels' (CS), and the gp holds at the
* outputs' step (the PMOS's drain-gate capacitance, a part of CI_eff)
let w = 100e-9
let cq = vector(6)
let k = 0
foreach meter qsp qsn qsp qsn qgp qgn
  let ts = ta
  if k > 1 & k < 4
    let ts = tb
  end
  let s0 = max(ts - w - 10e-9, 0)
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

* a step up of outp or dp pushes charge into sp; a step down of outn or dn draws it from sn
let cip = cq[0]
let cin = -cq[1]
let csp = cq[2]
let csn = -cq[3]
let cgdp = cq[4]
let cgdn = -cq[5]
if cip < 0 | cin < 0 | csp < 0 | csn < 0
  echo "Error: a charge has the wrong sign, a half crossed (CI $&cip $&cin, CS $&csp $&csn F)"
  quit 1
end
if csp < 0.5e-12 | csn < 0.5e-12 | cip < 2.5e-12 | cin < 2.5e-12
  echo "Error: a charge is far from the capacitors' (CI $&cip $&cin, CS $&csp $&csn F)"
  quit 1
end
if cgdp < 0.5e-15 | cgdn < 0.5e-15
  echo "Error: no drain-gate charge through a gp hold ($&cgdp $&cgdn F): no gp in the cell, or a gate on the other half's output"
  quit 1
end
let ratio_p = cip/csp
let ratio_n = cin/csn
let err_pct = 100*max(abs(ratio_p/5 - 1), abs(ratio_n/5 - 1))
let ci_pf = 1e12*(cip + cin)/2
let cs_pf = 1e12*(csp + csn)/2
let cgd_ff = 1e15*(cgdp + cgdn)/2
let vctl_v = $vctl_t
print err_pct ratio_p ratio_n ci_pf cs_pf cgd_ff vctl_v
.endc
.end
