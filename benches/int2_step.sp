int2_step: bd_int2 amplifier gain from a clocked transient ramp, CMFB running
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param tz = {40*tper}
.param tdr = {50*tper}
.param tpush = {160*tper}
.param tend = {186*tper}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Vmode   mode   0  {mode*vdd}
* DAC levels at vcm
Vdp     dp     0  {vcm}
Vdn     dn     0  {vcm}
* input a side: 0 until tz, -0.2 V until tdr, +25 mV until tpush, then +0.1 V; changes in mid-phi2
* (bottom plates on dp/dn). The ramp crosses the window at about 10 mV a cycle; the strong ends
* take a leaky amplifier, whose output settles where its summing node meets the input, to about
* +-0.3 V a side
Vip     inps    0  PWL(0 {vcm} {tz+tper/4} {vcm} {tz+tper/4+1n} {vcm-0.2} {tdr+tper/4} {vcm-0.2} {tdr+tper/4+1n} {vcm+0.025} {tpush+tper/4} {vcm+0.025} {tpush+tper/4+1n} {vcm+0.1})
Vin     inns    0  PWL(0 {vcm} {tz+tper/4} {vcm} {tz+tper/4+1n} {vcm+0.2} {tdr+tper/4} {vcm+0.2} {tdr+tper/4+1n} {vcm-0.025} {tpush+tper/4} {vcm-0.025} {tpush+tper/4+1n} {vcm-0.1})
* phases: phi2 = clk low first half, phi1 second half; 1 ns edges; p1/p2 start to fall 1 ns
* before p1d/p2d; 2 ns from p1d/p2d low to the other phase's rise; complements exact inverses
Vp2     p2s     0  PULSE(0 {vdd} 0 1n 1n {tper/2-5n} {tper})
Vp2d    p2ds    0  PULSE(0 {vdd} 0 1n 1n {tper/2-4n} {tper})
Vp1     p1s     0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-5n} {tper})
Vp1d    p1ds    0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-4n} {tper})
Vp2b    p2bs    0  PULSE({vdd} 0 0 1n 1n {tper/2-5n} {tper})
Vp2db   p2dbs   0  PULSE({vdd} 0 0 1n 1n {tper/2-4n} {tper})
Vp1b    p1bs    0  PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-5n} {tper})
Vp1db   p1dbs   0  PULSE({vdd} 0 {tper/2} 1n 1n {tper/2-4n} {tper})
* next stage: the comparator's input (a few fF)
CLP     outp   vss  5f
CLN     outn   vss  5f

* sources reach the block through 1 kOhm
Rinp    inps   inp   1k
Rinn    inns   inn   1k
Rp2     p2s    p2    1k
Rp2d    p2ds   p2d   1k
Rp1     p1s    p1    1k
Rp1d    p1ds   p1d   1k
Rp2b    p2bs   p2b   1k
Rp2db   p2dbs  p2db  1k
Rp1b    p1bs   p1b   1k
Rp1db   p1dbs  p1db  1k

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int2
.ic v(sp)={vcm} v(sn)={vcm} v(outp)={vcm} v(outn)={vcm} v(xdut.g)={vcm} v(xdut.cfl)={vcm} v(xdut.y)={vcm}

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam vmid = {vcm}

.control
save v(outp) v(outn) v(sp) v(sn) i(vdd)
run
* supply current over settled zero-input cycles 30 to 40
let ta = 30*tp
let tb = 40*tp
let iavg = 99
meas tran iavg avg i(vdd) from=$&ta to=$&tb
if iavg > 90
  echo "Error: the supply current was not measured"
  quit 1
end
let idd_ua = -iavg*1e6
* samples at each phi2 end of the ramp, cycles 51 to 185
let n = 135
let vo = vector(n)
let vs = vector(n)
let vc = vector(n)
let k = 0
while k < n
  let te = (51 + k)*tp + tp/2 - 5e-9
  * each measure preset: a failed one keeps its old value
  let op1 = -99
  let on1 = -99
  let sp1 = -99
  let sn1 = -99
  meas tran op1 find v(outp) at=$&te
  meas tran on1 find v(outn) at=$&te
  meas tran sp1 find v(sp) at=$&te
  meas tran sn1 find v(sn) at=$&te
  if op1 < -90 | on1 < -90 | sp1 < -90 | sn1 < -90
    echo "Error: sample $&k: a measure failed"
    quit 1
  end
  let vo[k] = (op1 - on1)/2
  let vs[k] = (sp1 - sn1)/2
  let vc[k] = (op1 + on1)/2
  let k = k + 1
end
* the s(x) table and the output CM
let cmw = 0
let k = 0
while k < n
  if abs(vo[k]) <= 0.45
    let a = vo[k]
    let b = vs[k]
    let c = vc[k]
    echo "sx $&a $&b $&c"
    let e = abs(c - vmid)
    if e > cmw
      let cmw = e
    end
  end
  let k = k + 1
end

* gain at the balanced output: slope of a line through the samples within 50 mV a side, since
* near 50 dB the summing node moves by tens of uV a step and single differences are noisy
let m = 0
let so = 0
let ss = 0
let k = 0
while k < n
  if abs(vo[k]) <= 0.05
    let m = m + 1
    let so = so + vo[k]
    let ss = ss + vs[k]
  end
  let k = k + 1
end
if m < 6
  echo "Error: fewer than 6 samples within 50 mV of the balanced output"
  quit 1
end
let mo = so/m
let ms = ss/m
let sxx = 0
let sxy = 0
let k = 0
while k < n
  if abs(vo[k]) <= 0.05
    let sxx = sxx + (vo[k] - mo)^2
    let sxy = sxy + (vo[k] - mo)*(vs[k] - ms)
  end
  let k = k + 1
end
if sxy >= 0
  echo "Error: no gain at the balanced output (the summing node does not fall as the output rises)"
  quit 1
end
let g0 = -sxx/sxy

* the least gain over +-0.37 V a side is read only where the ramp crossed all of it, never over
* part of it. No row judges int2's window (x2 stays within about +-0.27 V a side, and int2_gain is
* the gain at the balanced output); where a weak amplifier stops the ramp short, the deck prints
* the ramp's reach and no gain_min_db, and the model refuses any level whose x2 leaves the reach
let ramp_low_v = vecmin(vo)
let ramp_high_v = vecmax(vo)
let covered = 1
if ramp_high_v < 0.37 | ramp_low_v > -0.37
  let covered = 0
  echo "int2_step: the ramp ran from $&ramp_low_v to $&ramp_high_v V a side, short of +-0.37 V: gain_min_db not read"
end

let gmin = 1e9
let nin = 0
if covered > 0.5
  * least gain over +-0.37 V a side, over spans of four samples (about 40 mV of output); a span
  * whose summing node does not fall while the output moves 30 mV is beyond the reading's resolution
  let k = 0
  while k < n - 4
    if abs(vo[k]) <= 0.37 & abs(vo[k+4]) <= 0.37
      let dv = vo[k+4] - vo[k]
      let ds = vs[k+4] - vs[k]
      if ds < 0 & dv > 0
        let nin = nin + 1
        let gl = -dv/ds
        if gl < gmin
          let gmin = gl
        end
      else
        if dv > 0.03
          let nin = nin + 1
        end
      end
    end
    let k = k + 1
  end
  if nin < 60 | gmin > 1e8
    echo "Error: the ramp did not cover +-0.37 V a side with a valid gain"
    quit 1
  end
end
let gain_db = 20*log10(g0)
let vocm_mv = cmw*1e3
if covered > 0.5
  let gain_min_db = 20*log10(gmin)
  print gain_db gain_min_db idd_ua vocm_mv ramp_low_v ramp_high_v
else
  print gain_db idd_ua vocm_mv ramp_low_v ramp_high_v
end
.endc
.end
