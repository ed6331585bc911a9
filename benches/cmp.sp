cmp: bd_cmp resolves a 1 mV input at both polarities and three input common modes
* Row: comparator resolution (own row, architecture.md, Corners, benches and rows).
* How: the comparator is clocked with real edges (1 ns, 0 to vdd; clk low first, so each cycle is
* phi2 then phi1, phi1 = clk high = evaluation, as p1 in the modulator). The input changes in the
* middle of phi2 (reset) and holds through phi1. 18 decisions after one starting cycle: at input
* common modes 0.65, 0.9 and 1.15 V, six each: +vsmall, -vbig, +vsmall, -vsmall, +vbig, -vsmall
* (vsmall = 1 mV, vbig = 0.54 V, differential), so every decision reverses q, and each small one
* also follows a large one of the other sign (memory, hysteresis). The inputs are driven through
* 10 kOhm and 0.1 pF a side, a stand-in for int2's outputs, so kickback is seen.
* err_count = number of the 18 decisions where, 40 ns after clk rises, q and qb are not both within
*             10 % of the right rail (all must be right: 0).
* tdec_ns   = the slowest decision: clk at vdd/2 to q - qb crossing 0, over the 18 decisions (a
*             decision not made within the 40 ns is an error).
* power_uw  = mean VDD power over the 18 cycles (the clock's and the inputs' sources excluded).
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param vsmall = 1m  vbig = 0.54
.csparam tper = {tper}
.csparam vddc = {vdd}
* 1 mV decisions: the default reltol (1e-3 of 1.8 V) lets the solver's own error decide them
.options reltol=1e-5

Vdd     vdd    0  {vdd}
Vss     vss    0  0
* clock with 1 ns edges: low (phi2, reset) for the first half of each cycle, high (phi1) after
Vclk    clk    0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})
* differential input vd and common mode vc, changed a quarter period into each cycle (mid phi2)
Vd      vd     0  PWL(
+ 0 {-vbig}  {1*tper+tper/4-1n} {-vbig}  {1*tper+tper/4} {vsmall}  {2*tper+tper/4-1n} {vsmall}
+ {2*tper+tper/4} {-vbig}  {3*tper+tper/4-1n} {-vbig}  {3*tper+tper/4} {vsmall}
+ {4*tper+tper/4-1n} {vsmall}  {4*tper+tper/4} {-vsmall}  {5*tper+tper/4-1n} {-vsmall}
+ {5*tper+tper/4} {vbig}  {6*tper+tper/4-1n} {vbig}  {6*tper+tper/4} {-vsmall}
+ {7*tper+tper/4-1n} {-vsmall}  {7*tper+tper/4} {vsmall}  {8*tper+tper/4-1n} {vsmall}
+ {8*tper+tper/4} {-vbig}  {9*tper+tper/4-1n} {-vbig}  {9*tper+tper/4} {vsmall}
+ {10*tper+tper/4-1n} {vsmall}  {10*tper+tper/4} {-vsmall}  {11*tper+tper/4-1n} {-vsmall}
+ {11*tper+tper/4} {vbig}  {12*tper+tper/4-1n} {vbig}  {12*tper+tper/4} {-vsmall}
+ {13*tper+tper/4-1n} {-vsmall}  {13*tper+tper/4} {vsmall}  {14*tper+tper/4-1n} {vsmall}
+ {14*tper+tper/4} {-vbig}  {15*tper+tper/4-1n} {-vbig}  {15*tper+tper/4} {vsmall}
+ {16*tper+tper/4-1n} {vsmall}  {16*tper+tper/4} {-vsmall}  {17*tper+tper/4-1n} {-vsmall}
+ {17*tper+tper/4} {vbig}  {18*tper+tper/4-1n} {vbig}  {18*tper+tper/4} {-vsmall})
Vc      vc     0  PWL(0 0.65  {7*tper+tper/4-1n} 0.65  {7*tper+tper/4} 0.9
+ {13*tper+tper/4-1n} 0.9  {13*tper+tper/4} 1.15)
Bsp     sp     0  V = v(vc) + v(vd)/2
Bsn     sn     0  V = v(vc) - v(vd)/2
* stand-in for int2's output impedance, so that kickback acts on the decision
Rsp     sp     inp  10k
Rsn     sn     inn  10k
Cinp    inp    0    0.1p
Cinn    inn    0    0.1p

Xdut    inp inn clk q qb vdd vss  bd_cmp

.tran {tper/400} {19*tper} 0 {tper/400}
.save v(q) v(qb) v(clk) v(inp) v(inn) i(Vdd)

.control
run
let dq = v(q) - v(qb)
let nerr = 0
let tdmax = 0
let nfail = 0
let prevok = 1
let k = 1
while k <= 18
  * expected decision: odd k positive (q = 1), even k negative (q = 0)
  let want = k - 2*floor(k/2)
  let tr = k*tper + tper/2
  let tk = tr + 40e-9
  let vq = -99
  let vqb = -99
  meas tran vq find v(q) at=$&tk
  meas tran vqb find v(qb) at=$&tk
  if vq < -90 or vqb < -90
    let nfail = nfail + 1
  end
  let ok = 1
  if want > 0.5
    if vq < 0.9*vddc or vqb > 0.1*vddc
      let ok = 0
    end
  else
    if vqb < 0.9*vddc or vq > 0.1*vddc
      let ok = 0
    end
  end
  * q - qb crosses zero in this cycle only when this and the last decision are both right
  if ok > 0.5 and prevok > 0.5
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
  let prevok = ok
  let k = k + 1
end
let t0 = tper
let t1 = 19*tper
let iavg = 1
meas tran iavg avg i(Vdd) from=$&t0 to=$&t1
if nfail > 0
  echo "Error: a q/qb measure failed"
end
if iavg >= 0
  echo "Error: the supply current measure failed or has the wrong sign"
end
let err_count = nerr
let tdec_ns = tdmax*1e9
let power_uw = -iavg*vddc*1e6
echo "err_count = $&err_count"
echo "tdec_ns = $&tdec_ns"
echo "power_uw = $&power_uw"
.endc
.end
