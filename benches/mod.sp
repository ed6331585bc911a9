mod: the botdelta modulator on transistors from a supply ramp, ones density, power and decisions
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param ncnt = 256
.param tramp = {20*tper}
.param tcnt0 = {84*tper}
.param tend = {tcnt0 + ncnt*tper + tper/4}
* forced time points across p1's rise
.param tfs = 3.4n
.param tfe = {tfs + 3.8n}
.options reltol=1e-3 method=gear
.options klu

* supply ramp; references, vcm and the input follow it, so no pin rises above vdd
Vdd     vdd    0  PWL(0 0 {tramp} {vdd})
Vss     vss    0  0
Brefp   vrefp  0  V = {vrefp/vdd}*v(vdd)
Brefn   vrefn  0  V = {vrefn/vdd}*v(vdd)
Bcm     vcm    0  V = {vcm/vdd}*v(vdd)

* dc input through 1 kOhm a side
Bsp     sigp   0  V = {(vcm + xin*(vrefp - vrefn)/2)/vdd}*v(vdd)
Bsn     sign   0  V = {(vcm - xin*(vrefp - vrefn)/2)/vdd}*v(vdd)
Rsp     sigp   inp  1k
Rsn     sign   inn  1k

* clock with 1 ns edges through its source impedance, low (phi2) first
Vck0    ck0    0  PULSE(0 1 {tper/2} 1n 1n {tper/2 - 1n} {tper})
Bclk    ck1    0  V = v(ck0)*v(vdd)
Rclk    ck1    clk  1k
Bmode   mode   0  V = {mode}*v(vdd)

Xmod    inp inn vrefp vrefn vcm clk mode bs vdd vss  bd_mod
.include top/bd_mod.spice

* the latch regenerates within a few time steps, so one step across p1's rise lets the step, not
* x2, decide. Each source puts four time points 200 ps apart into every period, together every
* 200 ps from tfs to tfe after clk starts to rise; the control block stops a run whose p1 rises
* outside that window.
Vfp1    fp1    0  PULSE(0 1 {tper/2 + tfs} 200p 200p 200p {tper})
Vfp2    fp2    0  PULSE(0 1 {tper/2 + tfs + 800p} 200p 200p 200p {tper})
Vfp3    fp3    0  PULSE(0 1 {tper/2 + tfs + 1.6n} 200p 200p 200p {tper})
Vfp4    fp4    0  PULSE(0 1 {tper/2 + tfs + 2.4n} 200p 200p 200p {tper})
Vfp5    fp5    0  PULSE(0 1 {tper/2 + tfs + 3.2n} 200p 200p 200p {tper})

* steps per clock period, so Mode B costs what Mode A does
.tran {tper/200} {tend} 0 {tper/25}
.csparam tp = {tper}
.csparam t0 = {tcnt0}
.csparam ncnt = {ncnt}
.csparam vsup = {vdd}
.csparam vmid = {vcm}
.csparam xdc = {xin}
.csparam tw0 = {tfs}
.csparam tw1 = {tfe}

.control
save v(bs) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) v(xmod.p1) i(vdd) v(vdd)
run

* p1's rise, 10 % to 90 % of the supply, inside the forced window in every cycle after the ramp
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let early = 1
let late = -1
let k = 20
let kend = floor(t0/tp) + ncnt
while k < kend
  let tk = (k + 0.5)*tp
  let tk0 = tk - 1e-9
  let r10 = -99
  let r90 = -99
  meas tran r10 when v(xmod.p1)=$&vlo rise=1 td=$&tk0
  meas tran r90 when v(xmod.p1)=$&vhi rise=1 td=$&tk0
  if r10 < tk0 | r90 < tk0 | r90 > tk + tp/4
    echo "Error: p1 did not rise in cycle $&k"
    quit 1
  end
  if r10 - tk < early
    let early = r10 - tk
  end
  if r90 - tk > late
    let late = r90 - tk
  end
  let k = k + 1
end
let p1_rise_early_ns = early*1e9
let p1_rise_late_ns = late*1e9
if early < tw0 | late > tw1
  echo "Error: p1 rose from $&p1_rise_early_ns to $&p1_rise_late_ns ns after clk, outside the forced time points ($&tw0 to $&tw1)"
  quit 1
end

* counted cycle k: phi2 from t0 + k tp, clk rises at t0 + (k + 1/2) tp, the comparator decides
* on p1's rise after it
let vh = vsup/2
let ones = 0
let wrong = 0
let cm1 = 0
let cm2 = 0
let k = 0
while k < ncnt
  let tb = t0 + (k + 0.25)*tp
  let te = t0 + (k + 0.5)*tp - 3e-9
  let tc = t0 + (k + 0.5)*tp - 2e-9
  let tq = t0 + (k + 1.25)*tp

  * a failed meas keeps its last value: preset each one, and refuse a cycle where one failed
  let bsk = -99
  let c1k = -99
  let c1m = -99
  let c2k = -99
  let c2m = -99
  let tx = -99
  let x2p = -99
  let x2n = -99
  let bsq = -99
  meas tran bsk find v(bs) at=$&tb
  meas tran c1k find v(xmod.x1p) at=$&te
  meas tran c1m find v(xmod.x1n) at=$&te
  meas tran c2k find v(xmod.x2p) at=$&te
  meas tran c2m find v(xmod.x2n) at=$&te
  meas tran tx when v(xmod.p1)=$&vh rise=1 td=$&tc
  meas tran x2p find v(xmod.x2p) at=$&tx
  meas tran x2n find v(xmod.x2n) at=$&tx
  meas tran bsq find v(bs) at=$&tq
  if tx < tc | tx > tc + tp/4
    echo "Error: p1 did not rise in counted cycle $&k"
    quit 1
  end
  if bsk < -9 | c1k < -9 | c1m < -9 | c2k < -9 | c2m < -9 | x2p < -9 | x2n < -9 | bsq < -9
    echo "Error: a measure of counted cycle $&k failed"
    quit 1
  end
  if bsk > vsup/2
    let ones = ones + 1
  end

  * the decision taken on this p1 rise against the x2 it saw there
  let x2 = x2p - x2n
  if (x2 > 5e-3 & bsq < vsup/2) | (x2 < -5e-3 & bsq > vsup/2)
    let wrong = wrong + 1
  end

  let e1 = abs((c1k + c1m)/2 - vmid)
  let e2 = abs((c2k + c2m)/2 - vmid)
  if e1 > cm1
    let cm1 = e1
  end
  if e2 > cm2
    let cm2 = e2
  end
  let k = k + 1
end

let t1 = t0 + ncnt*tp
let pw = -v(vdd)*i(vdd)
meas tran pavg avg pw from=$&t0 to=$&t1
let ones_err = abs(ones/ncnt - (1 + xdc)/2)
let power_uw = pavg*1e6
let int1_vocm_mv = cm1*1e3
let int2_vocm_mv = cm2*1e3
let wrong_decisions = wrong
echo "ones = $&ones of 256"
print ones_err power_uw int1_vocm_mv int2_vocm_mv wrong_decisions p1_rise_early_ns p1_rise_late_ns
.endc
.end
