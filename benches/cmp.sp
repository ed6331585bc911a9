cmp: bd_cmp decisions on 1 mV after large inputs of either sign, at three input common modes
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param vsmall = 1m  vbig = 0.54
.csparam tper = {tper}
.csparam vddc = {vdd}
.csparam ndec = 24
* 1 mV decisions: at the default reltol the solver's own error decides them
.options reltol=1e-5

Vdd     vdd    0  {vdd}
Vss     vss    0  0

* clock through its source impedance; low (reset) first, high evaluates
Vclk    ck0    0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})
Rclk    ck0    clk  1k

* differential input and common mode, changed in mid reset
Vd      vd     0  PWL(
+ 0 {-vbig}  {1*tper+tper/4-1n} {-vbig}  {1*tper+tper/4} {vsmall}  {2*tper+tper/4-1n} {vsmall}
+ {2*tper+tper/4} {-vbig}  {3*tper+tper/4-1n} {-vbig}  {3*tper+tper/4} {vsmall}  {4*tper+tper/4-1n} {vsmall}
+ {4*tper+tper/4} {-vsmall}  {5*tper+tper/4-1n} {-vsmall}  {5*tper+tper/4} {vbig}  {6*tper+tper/4-1n} {vbig}
+ {6*tper+tper/4} {vsmall}  {7*tper+tper/4-1n} {vsmall}  {7*tper+tper/4} {-vbig}  {8*tper+tper/4-1n} {-vbig}
+ {8*tper+tper/4} {-vsmall}  {9*tper+tper/4-1n} {-vsmall}  {9*tper+tper/4} {vsmall}  {10*tper+tper/4-1n} {vsmall}
+ {10*tper+tper/4} {-vbig}  {11*tper+tper/4-1n} {-vbig}  {11*tper+tper/4} {vsmall}  {12*tper+tper/4-1n} {vsmall}
+ {12*tper+tper/4} {-vsmall}  {13*tper+tper/4-1n} {-vsmall}  {13*tper+tper/4} {vbig}  {14*tper+tper/4-1n} {vbig}
+ {14*tper+tper/4} {vsmall}  {15*tper+tper/4-1n} {vsmall}  {15*tper+tper/4} {-vbig}  {16*tper+tper/4-1n} {-vbig}
+ {16*tper+tper/4} {-vsmall}  {17*tper+tper/4-1n} {-vsmall}  {17*tper+tper/4} {vsmall}  {18*tper+tper/4-1n} {vsmall}
+ {18*tper+tper/4} {-vbig}  {19*tper+tper/4-1n} {-vbig}  {19*tper+tper/4} {vsmall}  {20*tper+tper/4-1n} {vsmall}
+ {20*tper+tper/4} {-vsmall}  {21*tper+tper/4-1n} {-vsmall}  {21*tper+tper/4} {vbig}  {22*tper+tper/4-1n} {vbig}
+ {22*tper+tper/4} {vsmall}  {23*tper+tper/4-1n} {vsmall}  {23*tper+tper/4} {-vbig}  {24*tper+tper/4-1n} {-vbig}
+ {24*tper+tper/4} {-vsmall})
Vc      vc     0  PWL(0 0.65  {9*tper+tper/4-1n} 0.65  {9*tper+tper/4} 0.9  {17*tper+tper/4-1n} 0.9  {17*tper+tper/4} 1.15)
Bsp     sp     0  V = v(vc) + v(vd)/2
Bsn     sn     0  V = v(vc) - v(vd)/2

* int2's output impedance, so that kickback acts on the decision
Rsp     sp     inp  10k
Rsn     sn     inn  10k
Cinp    inp    0    0.1p
Cinn    inn    0    0.1p

Xdut    inp inn clk q qb vdd vss  bd_cmp

.tran {tper/400} {26*tper} 0 {tper/400}
.save v(q) v(qb) i(Vdd)

.control
run
compose want values 1 0 1 0 1 1 0 0 1 0 1 0 1 1 0 0 1 0 1 0 1 1 0 0
let dq = v(q) - v(qb)
let nerr = 0
let tdmax = 0
let prev = -1
let k = 1
while k <= ndec
  let wk = want[k-1]
  let tr = k*tper + tper/2
  let tk = tr + 40e-9
  let tn = tr + tper - 2e-9
  let ok = 1

  * early in phi1, where the DAC starts, and again just before the next evaluation
  let vq = -99
  let vqb = -99
  let vqn = -99
  let vqbn = -99
  meas tran vq find v(q) at=$&tk
  meas tran vqb find v(qb) at=$&tk
  meas tran vqn find v(q) at=$&tn
  meas tran vqbn find v(qb) at=$&tn
  if vq < -9 or vqb < -9 or vqn < -9 or vqbn < -9
    echo "Error: q or qb of decision $&k not measured"
    quit 1
  end
  if wk > 0.5
    if vq < 0.9*vddc or vqb > 0.1*vddc or vqn < 0.9*vddc or vqbn > 0.1*vddc
      let ok = 0
    end
  else
    if vqb < 0.9*vddc or vq > 0.1*vddc or vqbn < 0.9*vddc or vqn > 0.1*vddc
      let ok = 0
    end
  end

  * decision time where q reverses
  if ok > 0.5 and prev > -0.5 and abs(wk - prev) > 0.5
    let tx = -1
    meas tran tx when dq=0 td=$&tr cross=1
    if tx < tr or tx > tk
      let ok = 0
    else
      let td = tx - tr - 0.5e-9
      if td > tdmax
        let tdmax = td
      end
    end
  end
  if ok < 0.5
    let nerr = nerr + 1
  end
  if ok > 0.5
    let prev = wk
  else
    let prev = -1
  end
  let k = k + 1
end

let t0 = tper
let t1 = 25*tper
let iavg = 1
meas tran iavg avg i(Vdd) from=$&t0 to=$&t1
if iavg >= 0
  echo "Error: the supply current measure failed or has the wrong sign"
  quit 1
end
let err_count = nerr
let tdec_ns = tdmax*1e9
let power_uw = -iavg*vddc*1e6
print err_count tdec_ns power_uw
.endc
.end
