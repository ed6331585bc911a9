mod_sine: the botdelta modulator on transistors with a sine at half scale, x1 at each phi2 end
.param mode=0
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param ncnt = 256
.param tramp = {20*tper}
* count from cycle 52: the CM loops settle within 0.5 mV by cycle 40 at tt, both modes; the
* model replays from cycle -1's x1, so the count needs no more start-up than that
.param tcnt0 = {52*tper}
.param tend = {tcnt0 + ncnt*tper + tper/4}
.param amp = {0.5*(vrefp - vrefn)/2}
.param fin = {1/(ncnt*tper)}
* forced time points across p1's rise, as in mod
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

* one period of the sine over the counted cycles, through 1 kOhm a side
Bsp     sigp   0  V = ({vcm} + {amp}*sin(2*pi*{fin}*(time - {tcnt0})))*v(vdd)/{vdd}
Bsn     sign   0  V = ({vcm} - {amp}*sin(2*pi*{fin}*(time - {tcnt0})))*v(vdd)/{vdd}
Rsp     sigp   inp  1k
Rsn     sign   inn  1k

* clock with 1 ns edges through its source impedance, low (phi2) first
Vck0    ck0    0  PULSE(0 1 {tper/2} 1n 1n {tper/2 - 1n} {tper})
Bclk    ck1    0  V = v(ck0)*v(vdd)
Rclk    ck1    clk  1k
Bmode   mode   0  V = {mode}*v(vdd)

Xmod    inp inn vrefp vrefn vcm clk mode bs vdd vss  bd_mod
.include top/bd_mod.spice

* the latch regenerates within a few time steps: time points every 200 ps from tfs to tfe after
* clk starts to rise, so that x2, not the step, decides
Vfp1    fp1    0  PULSE(0 1 {tper/2 + tfs} 200p 200p 200p {tper})
Vfp2    fp2    0  PULSE(0 1 {tper/2 + tfs + 800p} 200p 200p 200p {tper})
Vfp3    fp3    0  PULSE(0 1 {tper/2 + tfs + 1.6n} 200p 200p 200p {tper})
Vfp4    fp4    0  PULSE(0 1 {tper/2 + tfs + 2.4n} 200p 200p 200p {tper})
Vfp5    fp5    0  PULSE(0 1 {tper/2 + tfs + 3.2n} 200p 200p 200p {tper})

.tran {tper/200} {tend} 0 {tper/25}
.csparam tp = {tper}
.csparam t0 = {tcnt0}
.csparam ncnt = {ncnt}
.csparam vsup = {vdd}
.csparam tw0 = {tfs}
.csparam tw1 = {tfe}

.control
save v(bs) v(xmod.x1p) v(xmod.x1n) v(sigp) v(sign) v(xmod.p1)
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
if early < tw0 | late > tw1
  let p1_early_ns = early*1e9
  let p1_late_ns = late*1e9
  echo "Error: p1 rose from $&p1_early_ns to $&p1_late_ns ns after clk, outside the forced time points ($&tw0 to $&tw1)"
  quit 1
end

* cycle k: phi2 from t0 + k tp takes the input sampled as phi1 ended there and the decision in
* force at mid phi2; x1 is read 3 ns before clk rises; cycle -1 gives the replay its start
let k = -1
while k < ncnt
  let ts = t0 + k*tp + 1e-9
  let tb = t0 + (k + 0.25)*tp
  let te = t0 + (k + 0.5)*tp - 3e-9
  * each measure preset: a failed one keeps its old value
  let usp = -99
  let usn = -99
  let bsk = -99
  let xp = -99
  let xn = -99
  meas tran usp find v(sigp) at=$&ts
  meas tran usn find v(sign) at=$&ts
  meas tran bsk find v(bs) at=$&tb
  meas tran xp find v(xmod.x1p) at=$&te
  meas tran xn find v(xmod.x1n) at=$&te
  if usp < -90 | usn < -90 | bsk < -90 | xp < -90 | xn < -90
    echo "Error: cycle $&k: a measure failed"
    quit 1
  end
  let ud = usp - usn
  let yk = 0
  if bsk > vsup/2
    let yk = 1
  end
  let xd = xp - xn
  echo "rec $&k $&ud $&yk $&xd"
  let k = k + 1
end
.endc
.end
