mod: the botdelta modulator on transistors, from a supply ramp
* Rows: ones_density (locked; own ones_density_tt at tt), power_a, power_b (stretch),
* int1_vocm, int2_vocm (own, R3).
* How (architecture.md, Corners, benches and rows; design review R4): VDD ramps 0 to {vdd} in 20
* clock cycles with the clock running, 64 cycles settle, then 256 are counted. The input is a DC
* xin (fraction of the 0.8 V differential full scale) through 1 kOhm a side at vcm.
* ones_err = |ones - (1 + xdc)/2|, with ones = the count of bs = 1 sampled at the middle of each
* counted cycle's phi2 (the decision latched after the last p1 rise), over 256.
* power_uw = mean VDD power over the counted cycles (reference, input and clock sources excluded).
* int1_vocm_mv, int2_vocm_mv = worst |output CM - vcm| of each integrator sampled at each counted
* phi2 end (settled outputs, as the next stage samples them).
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param ncnt = 256
.param tramp = {20*tper}
.param tcnt0 = {84*tper}
.param tend = {tcnt0 + ncnt*tper + tper/4}

* supplies and references: VDD ramps; references are ideal sources, excluded from power
Vdd     vdd    0  PWL(0 0 {tramp} {vdd})
Vss     vss    0  0
Vrefp   vrefp  0  {vrefp}
Vrefn   vrefn  0  {vrefn}
Vcm     vcm    0  {vcm}
* differential DC input through 1 kOhm a side, centred on vcm
Vsp     sigp   0  {vcm + xin*(vrefp - vrefn)/2}
Vsn     sign   0  {vcm - xin*(vrefp - vrefn)/2}
Rsp     sigp   inp  1k
Rsn     sign   inn  1k
* clock with real edges (1 ns), low first (phi2), rising at tper/2; it follows the ramping supply
Vck0    ck0    0  PULSE(0 1 {tper/2} 1n 1n {tper/2 - 1n} {tper})
Bclk    clk    0  V = v(ck0)*v(vdd)
* static mode pin at the supply's level
Bmode   mode   0  V = {mode}*v(vdd)

Xmod    inp inn vrefp vrefn vcm clk mode bs vdd vss  bd_mod
.include top/bd_mod.spice

* steps per clock period, so Mode B costs what Mode A does
.tran {tper/200} {tend} 0 {tper/100}
* the deck's parameters as vectors for the control block
.csparam tp = {tper}
.csparam t0 = {tcnt0}
.csparam ncnt = {ncnt}
.csparam vsup = {vdd}
.csparam vmid = {vcm}
.csparam xdc = {xin}

.control
save v(bs) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vdd) v(vdd)
run
* counted window: cycles 84 to 339; cycle k has phi2 from k*tp to (k+1/2)*tp
let ones = 0
let cm1 = 0
let cm2 = 0
let k = 0
while k < ncnt
  let tb = t0 + (k + 0.25)*tp
  let te = t0 + (k + 0.5)*tp - 3e-9
  meas tran bsk find v(bs) at=$&tb
  meas tran c1k find v(xmod.x1p) at=$&te
  meas tran c1m find v(xmod.x1n) at=$&te
  meas tran c2k find v(xmod.x2p) at=$&te
  meas tran c2m find v(xmod.x2n) at=$&te
  if bsk > vsup/2
    let ones = ones + 1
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
echo "ones = $&ones of 256"
print ones_err power_uw int1_vocm_mv int2_vocm_mv
.endc
.end
