int1_settle: bd_int1 charge left unsettled at the end of phi2, xin = +-0.9 against the opposite decision
* Row: int1_settle (int1_settle.unsettled_pct <= 0.1, own; design review R2).
* How (architecture.md, "normal vs 10x phi2"): four copies of bd_int1 run side by side, two for
* each input sign. All start from .ic at vcm and run 64 cycles with inp = inn = dp = dn = vcm
* (CMFB settles, DM stays 0). In mid-phi2 of cycle 63 the inputs step to xin = +-0.9 (+-0.36 V a
* side) and in mid-phi1 of cycle 63 dp/dn step to the DAC levels of the opposite decision
* (xin = +0.9: dp = vrefn, dn = vrefp; xin = -0.9 the mirror). Cycle 63's phi1 samples the step
* and cycle 64's phi2 integrates it: CS1 bottom plates step by 0.76 V a side.
* The "normal" copy has its real phases; the "long" copy has the same phases except that cycle
* 64's phi2 (p2 and p2d) lasts ten times as long; it is the settled reference, with the same
* finite gain, so only the unsettled part differs.
* dV = output DM at the end of cycle 64's phi2 minus output DM at the end of cycle 63's phi2,
* each sampled 1 ns before its own p2 falls.
* unsettled_pct = 100 |dV_normal - dV_long| / |dV_long|, the worse of the two signs.
* Also printed: unsettled_pos_pct, unsettled_neg_pct (each sign), dvl_pos_mv, dvl_neg_mv (dV_long)
* and transfer_err_pct (worst |dV_long - ideal| / ideal, ideal = CS1/CI1 (in - d) = 0.2 x 1.52 V).
* Load: int2's CS2 (0.22 pF a side with its bottom plate) switched on the output in phi1 only,
* as in bd_mod; in phi2 the output drives CI1 and its own parasitics.
* Fails (Error) if the output CM at the start sample is more than 30 mV from vcm (not the settled
* state the method needs) or if a dV_long is more than 10 % from the ideal charge (a dead or
* railed block would otherwise show no unsettled charge).
.param mode=0
.param tper = {mode == 0 ? 390.625n : 3.90625u}
* step size a side (xin = 0.9 of the 0.8 V differential full scale)
.param xa = {0.9*0.4}
.param tin = {63*tper + tper/4}
.param tdac = {63*tper + 3*tper/4}
* phi2 widths: p2 high T/2 - 5 ns (p2d 1 ns longer); long phi2 ten times that
.param w2 = {tper/2 - 5n}
.param wl = {10*w2}
.param t64 = {64*tper}
.param tend = {t64 + wl + 10n}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 rshunt=1e12

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Bmode   mode   0  V = {mode}*v(vdd)
* inputs and DAC levels: xin = +0.9 (pos) and xin = -0.9 (neg), each against the opposite decision
Vinpp   inpp   0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm+xa})
Vinnp   innp   0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm-xa})
Vdpp    dpp    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefn})
Vdnp    dnp    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefp})
Vinpn   inpn   0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm-xa})
Vinnn   innn   0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm+xa})
Vdpn    dpn    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefp})
Vdnn    dnn    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefn})
* real phases as unit pulses scaled by vdd: phi2 = clk low first half, phi1 second half; 1 ns
* edges; p1/p2 fall 1 ns before p1d/p2d; 2 ns from p1d/p2d low to the other's rise
Vk2     k2     0  PULSE(0 1 0 1n 1n {w2} {tper})
Vk2d    k2d    0  PULSE(0 1 0 1n 1n {w2+1n} {tper})
Vk1     k1     0  PULSE(0 1 {tper/2} 1n 1n {w2} {tper})
Vk1d    k1d    0  PULSE(0 1 {tper/2} 1n 1n {w2+1n} {tper})
Bp2     p2     0  V = v(k2)*v(vdd)
Bp2d    p2d    0  V = v(k2d)*v(vdd)
Bp1     p1     0  V = v(k1)*v(vdd)
Bp1d    p1d    0  V = v(k1d)*v(vdd)
Bp2b    p2b    0  V = (1 - v(k2))*v(vdd)
Bp2db   p2db   0  V = (1 - v(k2d))*v(vdd)
Bp1b    p1b    0  V = (1 - v(k1))*v(vdd)
Bp1db   p1db   0  V = (1 - v(k1d))*v(vdd)
* long copy: the same phases until mid-phi1 of cycle 63 (k2 = 0 there), then cycle 64's phi2
* ten times as long; phi1 cut in mid-phi2 of cycle 64 (k1 = 0 there), so no phi1 follows
Vk2x    k2x    0  PWL(0 0 {t64} 0 {t64+1n} 1 {t64+1n+wl} 1 {t64+2n+wl} 0)
Vk2dx   k2dx   0  PWL(0 0 {t64} 0 {t64+1n} 1 {t64+2n+wl} 1 {t64+3n+wl} 0)
Bp2l    p2l    0  V = (v(k2)*u({tdac} - time) + v(k2x))*v(vdd)
Bp2dl   p2dl   0  V = (v(k2d)*u({tdac} - time) + v(k2dx))*v(vdd)
Bp1l    p1l    0  V = v(k1)*u({t64 + tper/4} - time)*v(vdd)
Bp1dl   p1dl   0  V = v(k1d)*u({t64 + tper/4} - time)*v(vdd)
Bp2bl   p2bl   0  V = v(vdd) - v(p2l)
Bp2dbl  p2dbl  0  V = v(vdd) - v(p2dl)
Bp1bl   p1bl   0  V = v(vdd) - v(p1l)
Bp1dbl  p1dbl  0  V = v(vdd) - v(p1dl)
* next stage's sampling load, switched as in bd_mod: CS2 (0.2 pF) and its bottom plate (20 fF)
* sit on the output in phi1 (p1d) and leave it in phi2, when int2's CS2 goes to its DAC level
* (here vcm). Ideal switches, 1 kOhm on (0.2 ns with 0.22 pF), 1 TOhm off.
.model swl sw vt=0.9 vh=0.05 ron=1k roff=1e12
S1PPA   outp_pa  c2p_pa  p1d   0  swl
S2PPA   c2p_pa   vcm     p2d   0  swl
C2PPA   c2p_pa   vcm     0.22p
S1NPA   outn_pa  c2n_pa  p1d   0  swl
S2NPA   c2n_pa   vcm     p2d   0  swl
C2NPA   c2n_pa   vcm     0.22p
S1PPL   outp_pl  c2p_pl  p1dl  0  swl
S2PPL   c2p_pl   vcm     p2dl  0  swl
C2PPL   c2p_pl   vcm     0.22p
S1NPL   outn_pl  c2n_pl  p1dl  0  swl
S2NPL   c2n_pl   vcm     p2dl  0  swl
C2NPL   c2n_pl   vcm     0.22p
S1PNA   outp_na  c2p_na  p1d   0  swl
S2PNA   c2p_na   vcm     p2d   0  swl
C2PNA   c2p_na   vcm     0.22p
S1NNA   outn_na  c2n_na  p1d   0  swl
S2NNA   c2n_na   vcm     p2d   0  swl
C2NNA   c2n_na   vcm     0.22p
S1PNL   outp_nl  c2p_nl  p1dl  0  swl
S2PNL   c2p_nl   vcm     p2dl  0  swl
C2PNL   c2p_nl   vcm     0.22p
S1NNL   outn_nl  c2n_nl  p1dl  0  swl
S2NNL   c2n_nl   vcm     p2dl  0  swl
C2NNL   c2n_nl   vcm     0.22p

* pa / na: real phases; pl / nl: long phi2
Xpa inpp innp dpp dnp outp_pa outn_pa sp_pa sn_pa vctl_pa vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1
Xpl inpp innp dpp dnp outp_pl outn_pl sp_pl sn_pl vctl_pl vcm p1l p1bl p1dl p1dbl p2l p2bl p2dl p2dbl mode vdd vss bd_int1
Xna inpn innn dpn dnn outp_na outn_na sp_na sn_na vctl_na vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1
Xnl inpn innn dpn dnn outp_nl outn_nl sp_nl sn_nl vctl_nl vcm p1l p1bl p1dl p1dbl p2l p2bl p2dl p2dbl mode vdd vss bd_int1
.ic v(sp_pa)={vcm} v(sn_pa)={vcm} v(xpa.g)={vcm} v(xpa.cfl)={vcm}
.ic v(sp_pl)={vcm} v(sn_pl)={vcm} v(xpl.g)={vcm} v(xpl.cfl)={vcm}
.ic v(sp_na)={vcm} v(sn_na)={vcm} v(xna.g)={vcm} v(xna.cfl)={vcm}
.ic v(sp_nl)={vcm} v(sn_nl)={vcm} v(xnl.g)={vcm} v(xnl.cfl)={vcm}

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam vmid = {vcm}
.csparam tw2 = {w2}
.csparam twl = {wl}
.csparam dvid = {0.2*(2*xa + vrefp - vrefn)}

.control
save v(outp_pa) v(outn_pa) v(outp_pl) v(outn_pl) v(outp_na) v(outn_na) v(outp_nl) v(outn_nl)
run
* start sample: end of cycle 63's phi2; end samples: 1 ns before p2 (normal, long) falls
let t0 = 63*tp + tw2
let t1 = 64*tp + tw2
let tl = 64*tp + twl
meas tran pa0p find v(outp_pa) at=$&t0
meas tran pa0n find v(outn_pa) at=$&t0
meas tran pa1p find v(outp_pa) at=$&t1
meas tran pa1n find v(outn_pa) at=$&t1
meas tran pl0p find v(outp_pl) at=$&t0
meas tran pl0n find v(outn_pl) at=$&t0
meas tran pl1p find v(outp_pl) at=$&tl
meas tran pl1n find v(outn_pl) at=$&tl
meas tran na0p find v(outp_na) at=$&t0
meas tran na0n find v(outn_na) at=$&t0
meas tran na1p find v(outp_na) at=$&t1
meas tran na1n find v(outn_na) at=$&t1
meas tran nl0p find v(outp_nl) at=$&t0
meas tran nl0n find v(outn_nl) at=$&t0
meas tran nl1p find v(outp_nl) at=$&tl
meas tran nl1n find v(outn_nl) at=$&tl
* start state: output CM of each copy within 30 mV of vcm
let cm0 = vector(4)
let cm0[0] = (pa0p + pa0n)/2
let cm0[1] = (pl0p + pl0n)/2
let cm0[2] = (na0p + na0n)/2
let cm0[3] = (nl0p + nl0n)/2
let vocm0_mv = 0
let k = 0
while k < 4
  let e = 1e3*abs(cm0[k] - vmid)
  if e > vocm0_mv
    let vocm0_mv = e
  end
  let k = k + 1
end
if vocm0_mv > 30
  echo "Error: output CM $&vocm0_mv mV from vcm at the start sample: not settled"
  quit 1
end
* DM changes over the step cycle
let dvn_pos = (pa1p - pa1n) - (pa0p - pa0n)
let dvl_pos = (pl1p - pl1n) - (pl0p - pl0n)
let dvn_neg = (na1p - na1n) - (na0p - na0n)
let dvl_neg = (nl1p - nl1n) - (nl0p - nl0n)
let terr_pos = 100*abs(dvl_pos - dvid)/dvid
let terr_neg = 100*abs(dvl_neg + dvid)/dvid
if terr_pos > 10 | terr_neg > 10
  echo "Error: settled transfer more than 10 % from CS1/CI1 (in - d): $&dvl_pos $&dvl_neg V against +-$&dvid V"
  quit 1
end
let unsettled_pos_pct = 100*abs(dvn_pos - dvl_pos)/abs(dvl_pos)
let unsettled_neg_pct = 100*abs(dvn_neg - dvl_neg)/abs(dvl_neg)
let unsettled_pct = unsettled_pos_pct
if unsettled_neg_pct > unsettled_pct
  let unsettled_pct = unsettled_neg_pct
end
let transfer_err_pct = terr_pos
if terr_neg > transfer_err_pct
  let transfer_err_pct = terr_neg
end
let dvl_pos_mv = dvl_pos*1e3
let dvl_neg_mv = dvl_neg*1e3
print unsettled_pct unsettled_pos_pct unsettled_neg_pct dvl_pos_mv dvl_neg_mv transfer_err_pct vocm0_mv
.endc
.end
