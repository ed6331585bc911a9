int1_start: bd_int1 start-up from a supply ramp, DM loop closed by E-sources
.param mode=0 xin=0.5 vlate=0
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param tramp = {20*tper}
.param tc0 = {vlate > 0 ? 20*tper : 1n}
.param tc1 = {vlate > 0 ? 25*tper : tramp}
.param vkick = 0.05
.param ncyc = 120
.param tend = {ncyc*tper}
.options rshunt=1e12

Vdd     vdd    0  PWL(0 0 {tramp} {vdd})
Vss     vss    0  0
Bmode   mode   0  V = {mode}*v(vdd)

* vcm and the DAC levels follow the supply ramp, or arrive late (vlate = 1)
Vcmr    cmr    0  PWL(0 0 {tc0} 0 {tc1} 1)
Bcm     vcm    0  V = {vcm}*v(cmr)
Bdp     dp     0  V = {vcm}*v(cmr)
Bdn     dn     0  V = {vcm}*v(cmr)

* DM loop closure through 1 kOhm a side; the input CM stays vcm. A kick of {vkick} a side in
* cycles 16 to 20 starts the DM away from zero.
Vkick   kick   0  PWL(0 0 {16*tper} 0 {16*tper+1n} {vkick} {20*tper} {vkick} {20*tper+1n} 0)
Einp    inpe   vcm  VOL = '-(v(outp) - v(outn))/2 + v(kick)'
Einn    inne   vcm  VOL = '(v(outp) - v(outn))/2 - v(kick)'
Rinp    inpe   inp  1k
Rinn    inne   inn  1k

* phases as unit pulses scaled by the ramping supply, through 1 kOhm: phi2 first, 1 ns edges,
* p1/p2 fall 1 ns before p1d/p2d, 2 ns from p1d/p2d low to the other's rise
Vk2     k2     0  PULSE(0 1 0 1n 1n {tper/2-5n} {tper})
Vk2d    k2d    0  PULSE(0 1 0 1n 1n {tper/2-4n} {tper})
Vk1     k1     0  PULSE(0 1 {tper/2} 1n 1n {tper/2-5n} {tper})
Vk1d    k1d    0  PULSE(0 1 {tper/2} 1n 1n {tper/2-4n} {tper})
Bp2     p2s    0  V = v(k2)*v(vdd)
Bp2d    p2ds   0  V = v(k2d)*v(vdd)
Bp1     p1s    0  V = v(k1)*v(vdd)
Bp1d    p1ds   0  V = v(k1d)*v(vdd)
Bp2b    p2bs   0  V = (1 - v(k2))*v(vdd)
Bp2db   p2dbs  0  V = (1 - v(k2d))*v(vdd)
Bp1b    p1bs   0  V = (1 - v(k1))*v(vdd)
Bp1db   p1dbs  0  V = (1 - v(k1d))*v(vdd)
Rp2     p2s    p2    1k
Rp2d    p2ds   p2d   1k
Rp1     p1s    p1    1k
Rp1d    p1ds   p1d   1k
Rp2b    p2bs   p2b   1k
Rp2db   p2dbs  p2db  1k
Rp1b    p1bs   p1b   1k
Rp1db   p1dbs  p1db  1k

* next stage: CS2 and its bottom plate
CLP     outp   vcm  0.22p
CLN     outn   vcm  0.22p

* every source starts at 0 V, so the level shift and the battery start empty: no .ic
Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam vmid = {vcm}
.csparam ncyc = {ncyc}

.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.gpp) v(xdut.gpn)
run
let gp0 = 1e3
let sp0 = 1e3
let gn0 = 1e3
let sn0 = 1e3
meas tran gp0 find v(xdut.gpp) at=0
meas tran sp0 find v(sp) at=0
meas tran gn0 find v(xdut.gpn) at=0
meas tran sn0 find v(sn) at=0
if abs(gp0) > 100 | abs(sp0) > 100 | abs(gn0) > 100 | abs(sn0) > 100
  echo "Error: the level at t = 0 not measured"
  quit 1
end
if abs(gp0 - sp0) > 1e-3 | abs(gn0 - sn0) > 1e-3
  echo "Error: the level shift is not empty at t = 0 (gpp $&gp0, sp $&sp0, gpn $&gn0, sn $&sn0 V)"
  quit 1
end
let cm = vector(ncyc)
let dm = vector(ncyc)
let lvp = vector(ncyc)
let lvn = vector(ncyc)
let k = 0
while k < ncyc
  let te = k*tp + tp/2 - 5e-9
  let op1 = 1e3
  let on1 = 1e3
  let sp1 = 1e3
  let sn1 = 1e3
  let gp1 = 1e3
  let gn1 = 1e3
  meas tran op1 find v(outp) at=$&te
  meas tran on1 find v(outn) at=$&te
  meas tran sp1 find v(sp) at=$&te
  meas tran sn1 find v(sn) at=$&te
  meas tran gp1 find v(xdut.gpp) at=$&te
  meas tran gn1 find v(xdut.gpn) at=$&te
  if abs(op1) > 100 | abs(on1) > 100 | abs(sp1) > 100 | abs(sn1) > 100 | abs(gp1) > 100 | abs(gn1) > 100
    echo "Error: a sample of cycle $&k not measured"
    quit 1
  end
  let cm[k] = (op1 + on1)/2
  let dm[k] = op1 - on1
  let lvp[k] = gp1 - sp1
  let lvn[k] = gn1 - sn1
  let k = k + 1
end
let dlast = dm[ncyc-1]

* the kick must reach the output, or the DM criterion is empty
let dpeak = 0
let k = 20
while k < 30
  if abs(dm[k]) > dpeak
    let dpeak = abs(dm[k])
  end
  let k = k + 1
end

* settled after the last sample that misses CM within 30 mV of vcm or DM within 1 mV of its end
let kbad = -1
let k = 0
while k < ncyc
  if abs(cm[k] - vmid) > 0.03 | abs(dm[k] - dlast) > 0.001
    let kbad = k
  end
  let k = k + 1
end
let settle_cycles = kbad + 2
if kbad >= ncyc - 1 | abs(dlast) > 0.02 | dpeak < 0.02
  let settle_cycles = 9999
end

* the level (gp - sp, each half) settled after the last sample more than 1 mV from its end value;
* a miss among the last four samples is a level still moving
let lplast = lvp[ncyc-1]
let lnlast = lvn[ncyc-1]
let klev = -1
let k = 0
while k < ncyc
  if abs(lvp[k] - lplast) > 0.001 | abs(lvn[k] - lnlast) > 0.001
    let klev = k
  end
  let k = k + 1
end
let level_cycles = klev + 2
if klev >= ncyc - 4
  let level_cycles = 9999
end
let level_mv = 1e3*(lplast + lnlast)/2
let vocm_mv = abs(cm[ncyc-1] - vmid)*1e3
let vdm_mv = dlast*1e3
let kick_mv = dpeak*1e3
print settle_cycles vocm_mv vdm_mv kick_mv level_cycles level_mv
.endc
.end
