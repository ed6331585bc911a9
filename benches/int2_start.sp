int2_start: bd_int2 start-up from a supply ramp, DM loop closed by E-sources
* Row: int2_startup (int2_start.settle_cycles, locked; design review R4).
* How (the method of int1_start): VDD ramps 0 to {vdd} in 20 clock cycles with the clock running
* (phases follow the ramping supply); the DM loop is closed by E-sources, inp = vcm - (outp - outn)/2
* and inn = vcm + (outp - outn)/2 (input CM stays vcm); dp = dn = vcm. 120 cycles are run.
* Outputs are sampled at each phi2 end (1 ns before p2 falls). settle_cycles = the number of
* cycles, from the start of the ramp, after which every sample has |CM - vcm| <= 30 mV and
* |DM - last DM| <= 1 mV; 9999 if the last sample misses the CM target (never settled).
* Also printed: vocm_mv (|CM - vcm| at the last sample) and vdm_mv (last DM).
* Load: the comparator's input (about 10 fF a side) plus 10 fF of wire.
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param tramp = {20*tper}
.param ncyc = 120
.param tend = {ncyc*tper}
.options rshunt=1e12

Vdd     vdd    0  PWL(0 0 {tramp} {vdd})
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Bmode   mode   0  V = {mode}*v(vdd)
Vdp     dp     0  {vcm}
Vdn     dn     0  {vcm}
* DM loop closure; the input CM stays vcm
Einp    inp    vcm  VOL = '-(v(outp) - v(outn))/2'
Einn    inn    vcm  VOL = '(v(outp) - v(outn))/2'
* phases as unit pulses scaled by the ramping supply: phi2 = clk low first half, phi1 second
* half; 1 ns edges; p1/p2 fall 1 ns before p1d/p2d; 2 ns from p1d/p2d low to the other's rise
Vk2     k2     0  PULSE(0 1 0 1n 1n {tper/2-5n} {tper})
Vk2d    k2d    0  PULSE(0 1 0 1n 1n {tper/2-4n} {tper})
Vk1     k1     0  PULSE(0 1 {tper/2} 1n 1n {tper/2-5n} {tper})
Vk1d    k1d    0  PULSE(0 1 {tper/2} 1n 1n {tper/2-4n} {tper})
Bp2     p2     0  V = v(k2)*v(vdd)
Bp2d    p2d    0  V = v(k2d)*v(vdd)
Bp1     p1     0  V = v(k1)*v(vdd)
Bp1d    p1d    0  V = v(k1d)*v(vdd)
Bp2b    p2b    0  V = (1 - v(k2))*v(vdd)
Bp2db   p2db   0  V = (1 - v(k2d))*v(vdd)
Bp1b    p1b    0  V = (1 - v(k1))*v(vdd)
Bp1db   p1db   0  V = (1 - v(k1d))*v(vdd)
* next stage: the comparator's input (about 10 fF a side) plus 10 fF of wire
CLP     outp   vss  20f
CLN     outn   vss  20f

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int2

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam vmid = {vcm}
.csparam ncyc = {ncyc}

.control
save v(outp) v(outn)
run
let cm = vector(ncyc)
let dm = vector(ncyc)
let k = 0
while k < ncyc
  let te = k*tp + tp/2 - 5e-9
  meas tran op1 find v(outp) at=$&te
  meas tran on1 find v(outn) at=$&te
  let cm[k] = (op1 + on1)/2
  let dm[k] = op1 - on1
  let k = k + 1
end
let dlast = dm[ncyc-1]
* last sample that misses either target; settled after it
let kbad = -1
let k = 0
while k < ncyc
  if abs(cm[k] - vmid) > 0.03 | abs(dm[k] - dlast) > 0.001
    let kbad = k
  end
  let k = k + 1
end
let settle_cycles = kbad + 2
if kbad >= ncyc - 1
  let settle_cycles = 9999
end
let vocm_mv = abs(cm[ncyc-1] - vmid)*1e3
let vdm_mv = dlast*1e3
print settle_cycles vocm_mv vdm_mv
.endc
.end
