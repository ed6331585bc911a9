int1_offset: bd_int1 input-referred offset, DM loop closed by E-sources
* Row: int1_offset (int1_offset.vos_mv, locked: 30 mismatch samples at tt, sigma, both modes;
* signoff loads the kit's mismatch section with a fixed seed per sample).
* How: the same closure as int1_start (design review R4): VDD ramps 0 to {vdd} in 20 cycles with
* the clock running; inp = vcm - (outp - outn)/2, inn = vcm + (outp - outn)/2; dp = dn = vcm;
* 60 more cycles (the DM error shrinks by 1 - CS/CI = 0.8 a cycle). Then the differential input
* equals the input-referred offset: vos_mv = inp - inn = -(outp - outn), the mean of the last
* 4 phi2-end samples, in mV (sign kept). The run fails if the output CM is not within 30 mV of
* vcm or the DM still moves by more than 0.1 mV over those samples.
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param tramp = {20*tper}
.param ncyc = 80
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
* next stage's sampling load
CLP     outp   vcm  0.22p
CLN     outn   vcm  0.22p

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam vmid = {vcm}
.csparam ncyc = {ncyc}

.control
save v(outp) v(outn)
run
let vs = vector(4)
let cmw = 0
let k = 0
while k < 4
  let te = (ncyc - 4 + k)*tp + tp/2 - 5e-9
  meas tran op1 find v(outp) at=$&te
  meas tran on1 find v(outn) at=$&te
  let vs[k] = -(op1 - on1)
  let e = abs((op1 + on1)/2 - vmid)
  if e > cmw
    let cmw = e
  end
  let k = k + 1
end
if cmw > 0.03
  echo "Error: output CM not within 30 mV of vcm, no offset reading"
  quit 1
end
if abs(vs[3] - vs[0]) > 1e-4
  echo "Error: DM not settled, no offset reading"
  quit 1
end
let vos_mv = mean(vs)*1e3
print vos_mv
.endc
.end
