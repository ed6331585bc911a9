int1_offset: bd_int1 input-referred offset, DM loop closed by E-sources
.param mode=0 xin=0.5 vlate=0
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param tramp = {20*tper}
.param tc0 = 1n
.param tc1 = {tramp}
.param vkick = 0.05
.param ncyc = 80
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

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam vmid = {vcm}
.csparam ncyc = {ncyc}

.control
save v(outp) v(outn)
run

* phi2-end samples: before the kick, at its end, and the last four cycles
let ts = vector(6)
let ts[0] = 15*tp + tp/2 - 5e-9
let ts[1] = 20*tp + tp/2 - 5e-9
let k = 0
while k < 4
  let ts[k+2] = (ncyc - 4 + k)*tp + tp/2 - 5e-9
  let k = k + 1
end
let vp = vector(6)
let vn = vector(6)
let k = 0
while k < 6
  let te = ts[k]
  let op1 = -99
  let on1 = -99
  meas tran op1 find v(outp) at=$&te
  meas tran on1 find v(outn) at=$&te
  if op1 < -9 | on1 < -9
    echo "Error: output sample $&k not measured, no offset reading"
    quit 1
  end
  let vp[k] = op1
  let vn[k] = on1
  let k = k + 1
end

* the kick must move the output DM its own way, or the closed loop reads 0 for a dead block
let kick = (vp[1] - vn[1]) - (vp[0] - vn[0])
let kick_mv = kick*1e3
if kick < 0.02
  echo "Error: the kick moved the output DM by $&kick_mv mV, less than +20 mV: no offset reading"
  quit 1
end

* the settled input DM is the offset: mean of the last four samples
let vs = vector(4)
let cmw = 0
let k = 0
while k < 4
  let vs[k] = -(vp[k+2] - vn[k+2])
  let e = abs((vp[k+2] + vn[k+2])/2 - vmid)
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
print vos_mv kick_mv
.endc
.end
