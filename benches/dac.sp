dac: bd_dac reference short in the SR latch's passing states, and settling onto the sampling capacitors driven by bd_cmp
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param ncyc = 10
.param tend = {ncyc*tper}
.param rref = 20
.param cw1 = 30f
.param cw2 = 20f
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
* references through 20 Ohm (reference buffer and routing)
Vrp     vrps   0  {vrefp}
Vrn     vrns   0  {vrefn}
Rrp     vrps   vrefp  {rref}
Rrn     vrns   vrefn  {rref}

* phases through 1 kOhm: phi2 first half, phi1 second; 1 ns edges
Vp2d    p2ds   0  PULSE(0 {vdd} 0 1n 1n {tper/2-4n} {tper})
Vp2db   p2dbs  0  PULSE({vdd} 0 0 1n 1n {tper/2-4n} {tper})
Vp1     p1s    0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-5n} {tper})
Vp1d    p1ds   0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-4n} {tper})
Vp1db   p1dbs  0  PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-4n} {tper})
Rp2d    p2ds   p2d   1k
Rp2db   p2dbs  p2db  1k
Rp1     p1s    p1    1k
Rp1d    p1ds   p1d   1k
Rp1db   p1dbs  p1db  1k

* comparator input: 50 mV a side, its sign reversed in every phi2, so every p1 rise changes y
Vci     ci     0  PULSE({-0.05} 0.05 {tper/4} 1n 1n {tper-1n} {2*tper})
Bcip    cip    0  V = {vcm} + v(ci)
Bcin    cin    0  V = {vcm} - v(ci)
Rcip    cip    inp   10k
Rcin    cin    inn   10k

Xcmp    inp inn p1 y yb vdd vss  bd_cmp
* 1 while y and yb are both above vdd/2
Byy     yy     0  V = 0.5*(1 + tanh(200*(min(v(y), v(yb)) - {vdd/2})))
Xdac    y yb vrefp vrefn d1p d1n d2p d2n vdd vss  bd_dac

* a second DAC on references of its own, its y and yb tied and swept 0 to vdd in a DC run: every
* static input state, the latch's passing state y = yb = 1 and each mux's gate crossover among them
Vyh     yh     0  0
Vrph    vrphs  0  {vrefp}
Vrnh    vrnhs  0  {vrefn}
Rrph    vrphs  vrph  {rref}
Rrnh    vrnhs  vrnh  {rref}
Xdach   yh yh vrph vrnh h1p h1n h2p h2n vdd vss  bd_dac

* wire loads as in bd_mod
CW1P    d1p    vss  {cw1}
CW1N    d1n    vss  {cw1}
CW2P    d2p    vss  {cw2}
CW2N    d2n    vss  {cw2}

* sampling capacitors (top plates at a virtual ground): in phi1 each bottom plate takes the level
* its DAC output leaves (the other reference), in phi2 its DAC output: a step of 0.8 V a phase
Bs1p    s1p    0  V = {vrefp + vrefn} - v(d1p)
Bs1n    s1n    0  V = {vrefp + vrefn} - v(d1n)
Bs2p    s2p    0  V = {vrefp + vrefn} - v(d2p)
Bs2n    s2n    0  V = {vrefp + vrefn} - v(d2n)
C1P     b1p    vcm  1p
C1N     b1n    vcm  1p
C2P     b2p    vcm  0.2p
C2N     b2n    vcm  0.2p
* CS1's switches (bd_int1), then CS2's (bd_int2)
XT1PN   d1p  p2d   b1p  vss  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XT1PP   d1p  p2db  b1p  vdd  sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XT1NN   d1n  p2d   b1n  vss  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XT1NP   d1n  p2db  b1n  vdd  sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XS1PN   s1p  p1d   b1p  vss  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS1PP   s1p  p1db  b1p  vdd  sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XS1NN   s1n  p1d   b1n  vss  sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XS1NP   s1n  p1db  b1n  vdd  sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.58 PS=16.58
XT2PN   d2p  p2d   b2p  vss  sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XT2PP   d2p  p2db  b2p  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XT2NN   d2n  p2d   b2n  vss  sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XT2NP   d2n  p2db  b2n  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XS2PN   s2p  p1d   b2p  vss  sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XS2PP   s2p  p1db  b2p  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XS2NN   s2n  p1d   b2n  vss  sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XS2NP   s2n  p1db  b2n  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94

.tran {tper/2000} {tend} 0 {tper/1000}
.csparam tp = {tper}
.csparam ncyc = {ncyc}
.csparam vrp = {vrefp}
.csparam vrn = {vrefn}
.csparam c1 = {cw1}
.csparam c2 = {cw2}
.csparam vsup = {vdd}

.control
save v(yy) v(d1p) v(d1n) v(d2p) v(d2n) v(b1p) v(b1n) v(b2p) v(b2n) i(vrp) i(vrph)
* --- short: the held DAC's reference current over the DC sweep of its inputs ---
dc vyh 0 $&vsup 0.005
let short_ua = 1e6*vecmax(abs(i(vrph)))
set short_ua = "$&short_ua"
run
let qp = -i(vrp)
* --- reference charge of each decision change (phi1: the sampling capacitors are off the DAC) ---
* qref_fc: charge from vrefp beyond what the rising outputs' wire capacitors take: the DAC's own
* junction and overlap charge and any shoot-through into vrefn. overlap_ns: time with y and yb
* both above vdd/2 (the latch's passing state), the worst decision change.
let qex = 0
let tov = 0
let k = 3
while k < ncyc
  let ta = (k - 0.5)*tp - 2e-9
  let tb = (k - 0.5)*tp + 0.4*tp
  let qpk = -1
  let d1a = -1
  let d1b = -1
  let d2a = -1
  let d2b = -1
  let e1a = -1
  let e1b = -1
  let e2a = -1
  let e2b = -1
  meas tran qpk integ qp from=$&ta to=$&tb
  meas tran d1a find v(d1p) at=$&ta
  meas tran d1b find v(d1p) at=$&tb
  meas tran e1a find v(d1n) at=$&ta
  meas tran e1b find v(d1n) at=$&tb
  meas tran d2a find v(d2p) at=$&ta
  meas tran d2b find v(d2p) at=$&tb
  meas tran e2a find v(d2n) at=$&ta
  meas tran e2b find v(d2n) at=$&tb
  if qpk < -0.5 | d1a < 0 | d1b < 0 | e1a < 0 | e1b < 0 | d2a < 0 | d2b < 0 | e2a < 0 | e2b < 0
    echo "Error: a measure of decision change $&k failed"
    quit 1
  end
  if abs(d1b - d1a) < 0.7 | abs(e1b - e1a) < 0.7 | abs(d2b - d2a) < 0.7 | abs(e2b - e2a) < 0.7
    echo "Error: the DAC outputs did not change by 0.8 V at decision change $&k"
    quit 1
  end
  let qw = c1*(max(d1b - d1a, 0) + max(e1b - e1a, 0)) + c2*(max(d2b - d2a, 0) + max(e2b - e2a, 0))
  let qs = (qpk - qw)*1e15
  if qs > qex
    let qex = qs
  end
  let ov = -1
  meas tran ov integ v(yy) from=$&ta to=$&tb
  if ov < 0
    echo "Error: the overlap measure of decision change $&k failed"
    quit 1
  end
  if ov > tov
    let tov = ov
  end
  let k = k + 1
end
* --- settling of each bottom plate onto its DAC output in phi2, 0.8 V steps, to 0.1 mV ---
let tset = 0
let k = 4
while k < ncyc
  let t0 = k*tp
  let te = k*tp + tp/2 - 5e-9
  let j = 0
  while j < 4
    if j = 0
      let vb = v(b1p)
    end
    if j = 1
      let vb = v(b1n)
    end
    if j = 2
      let vb = v(b2p)
    end
    if j = 3
      let vb = v(b2n)
    end
    let vend = -1
    meas tran vend find vb at=$&te
    if vend < 0 | min(abs(vend - vrp), abs(vend - vrn)) > 1e-3
      echo "Error: bottom plate $&j did not reach a reference by the end of phi2 in cycle $&k"
      quit 1
    end
    let vst = -1
    meas tran vst find vb at=$&t0
    if vst < 0 | abs(vend - vst) < 0.7
      echo "Error: bottom plate $&j did not step by 0.8 V in phi2 of cycle $&k"
      quit 1
    end
    let err = abs(vb - vend)
    let ts = -1
    meas tran ts when err=1e-4 cross=last from=$&t0 to=$&te
    if ts < 0
      echo "Error: no settling crossing for bottom plate $&j in cycle $&k"
      quit 1
    end
    if ts - t0 > tset
      let tset = ts - t0
    end
    let j = j + 1
  end
  let k = k + 1
end
let qref_fc = qex
let short_ua = $short_ua
let overlap_ns = tov*1e9
let settle_ns = tset*1e9
print short_ua overlap_ns qref_fc settle_ns
.endc
.end
