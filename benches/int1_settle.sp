int1_settle: bd_int1 charge left unsettled by phi2, read at the end of the following phi1, xin = +-0.9 against the opposite decision
.param mode=0
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param xa = {0.9*0.4}
.param tin = {63*tper + tper/4}
.param tdac = {63*tper + 3*tper/4}
.param w2 = {tper/2 - 5n}
.param wl = {10*w2}
.param t64 = {64*tper}
.param tend = {t64 + wl + 10n + tper/2}
.options reltol=1e-5 abstol=1e-14 vntol=1e-8 rshunt=1e12

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Bmode   mode   0  V = {mode}*v(vdd)

* xin = +0.9 (p) and -0.9 (n), each against the opposite decision; d2 takes the d1 level
Vinpp   inpps  0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm+xa})
Vinnp   innps  0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm-xa})
Vinpn   inpns  0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm-xa})
Vinnn   innns  0  PWL(0 {vcm} {tin} {vcm} {tin+1n} {vcm+xa})
Rinpp   inpps  inpp  1k
Rinnp   innps  innp  1k
Rinpn   inpns  inpn  1k
Rinnn   innns  innn  1k
Vdpp    dpp    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefn})
Vdnp    dnp    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefp})
Vdpn    dpn    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefp})
Vdnn    dnn    0  PWL(0 {vcm} {tdac} {vcm} {tdac+1n} {vrefn})

* real phases through 1 kOhm: phi2 first, 1 ns edges, p1/p2 fall 1 ns before p1d/p2d
Vk2     k2     0  PULSE(0 1 0 1n 1n {w2} {tper})
Vk2d    k2d    0  PULSE(0 1 0 1n 1n {w2+1n} {tper})
Vk1     k1     0  PULSE(0 1 {tper/2} 1n 1n {w2} {tper})
Vk1d    k1d    0  PULSE(0 1 {tper/2} 1n 1n {w2+1n} {tper})
Bp2     p2s    0  V = v(k2)*v(vdd)
Bp2d    p2ds   0  V = v(k2d)*v(vdd)
Bp1     p1s    0  V = v(k1)*v(vdd)
Bp1d    p1ds   0  V = v(k1d)*v(vdd)
Bp2b    p2bs   0  V = v(vdd) - v(p2s)
Bp2db   p2dbs  0  V = v(vdd) - v(p2ds)
Bp1b    p1bs   0  V = v(vdd) - v(p1s)
Bp1db   p1dbs  0  V = v(vdd) - v(p1ds)
Rp2     p2s    p2    1k
Rp2d    p2ds   p2d   1k
Rp1     p1s    p1    1k
Rp1d    p1ds   p1d   1k
Rp2b    p2bs   p2b   1k
Rp2db   p2dbs  p2db  1k
Rp1b    p1bs   p1b   1k
Rp1db   p1dbs  p1db  1k

* long copy: the same phases until cycle 63's phi1, then a phi2 ten times as long and one phi1
Vk2x    k2x    0  PWL(0 0 {t64} 0 {t64+1n} 1 {t64+1n+wl} 1 {t64+2n+wl} 0)
Vk2dx   k2dx   0  PWL(0 0 {t64} 0 {t64+1n} 1 {t64+2n+wl} 1 {t64+3n+wl} 0)
Vk1x    k1x    0  PWL(0 0 {t64+5n+wl} 0 {t64+6n+wl} 1 {t64+6n+wl+w2} 1 {t64+7n+wl+w2} 0)
Vk1dx   k1dx   0  PWL(0 0 {t64+5n+wl} 0 {t64+6n+wl} 1 {t64+7n+wl+w2} 1 {t64+8n+wl+w2} 0)
Bp2l    p2ls   0  V = (v(k2)*u({tdac} - time) + v(k2x))*v(vdd)
Bp2dl   p2dls  0  V = (v(k2d)*u({tdac} - time) + v(k2dx))*v(vdd)
Bp1l    p1ls   0  V = (v(k1)*u({t64} - time) + v(k1x))*v(vdd)
Bp1dl   p1dls  0  V = (v(k1d)*u({t64} - time) + v(k1dx))*v(vdd)
Bp2bl   p2bls  0  V = v(vdd) - v(p2ls)
Bp2dbl  p2dbls 0  V = v(vdd) - v(p2dls)
Bp1bl   p1bls  0  V = v(vdd) - v(p1ls)
Bp1dbl  p1dbls 0  V = v(vdd) - v(p1dls)
Rp2l    p2ls   p2l    1k
Rp2dl   p2dls  p2dl   1k
Rp1l    p1ls   p1l    1k
Rp1dl   p1dls  p1dl   1k
Rp2bl   p2bls  p2bl   1k
Rp2dbl  p2dbls p2dbl  1k
Rp1bl   p1bls  p1bl   1k
Rp1dbl  p1dbls p1dbl  1k

* pa, na: real phases; pl, nl: long phi2
Xpa inpp innp dpp dnp outp_pa outn_pa sp_pa sn_pa vctl_pa vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1
Xpl inpp innp dpp dnp outp_pl outn_pl sp_pl sn_pl vctl_pl vcm p1l p1bl p1dl p1dbl p2l p2bl p2dl p2dbl mode vdd vss bd_int1
Xna inpn innn dpn dnn outp_na outn_na sp_na sn_na vctl_na vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1
Xnl inpn innn dpn dnn outp_nl outn_nl sp_nl sn_nl vctl_nl vcm p1l p1bl p1dl p1dbl p2l p2bl p2dl p2dbl mode vdd vss bd_int1

* next stage: bd_int2 on each copy, its CS2 taking the d2 level in phi2
X2pa outp_pa outn_pa dpp dnp x2p_pa x2n_pa s2p_pa s2n_pa v2_pa vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int2
X2pl outp_pl outn_pl dpp dnp x2p_pl x2n_pl s2p_pl s2n_pl v2_pl vcm p1l p1bl p1dl p1dbl p2l p2bl p2dl p2dbl mode vdd vss bd_int2
X2na outp_na outn_na dpn dnn x2p_na x2n_na s2p_na s2n_na v2_na vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int2
X2nl outp_nl outn_nl dpn dnn x2p_nl x2n_nl s2p_nl s2n_nl v2_nl vcm p1l p1bl p1dl p1dbl p2l p2bl p2dl p2dbl mode vdd vss bd_int2
.ic v(sp_pa)={vcm} v(sn_pa)={vcm} v(sp_pl)={vcm} v(sn_pl)={vcm}
.ic v(sp_na)={vcm} v(sn_na)={vcm} v(sp_nl)={vcm} v(sn_nl)={vcm}

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam vmid = {vcm}
.csparam tw2 = {w2}
.csparam twl = {wl}
.csparam dvid = {0.2*(2*xa + vrefp - vrefn)}

.control
save v(outp_pa) v(outn_pa) v(outp_pl) v(outn_pl) v(outp_na) v(outn_na) v(outp_nl) v(outn_nl)
run

* 1 ns before p1 falls: cycle 63's phi1 (start), the phi1 after the step's phi2 (end)
let t0 = 63*tp + tp/2 + tw2
let t1 = 64*tp + tp/2 + tw2
let tl = 64*tp + twl + 5e-9 + tw2
let cm0 = vector(4)
let dv = vector(4)
let k = 0
foreach copy pa pl na nl
  let te = t1
  if k = 1 | k = 3
    let te = tl
  end
  let a0 = -99
  let b0 = -99
  let a1 = -99
  let b1 = -99
  meas tran a0 find v(outp_$copy) at=$&t0
  meas tran b0 find v(outn_$copy) at=$&t0
  meas tran a1 find v(outp_$copy) at=$&te
  meas tran b1 find v(outn_$copy) at=$&te
  if a0 < -9 | b0 < -9 | a1 < -9 | b1 < -9
    echo "Error: copy $copy not measured at its start or end sample"
    quit 1
  end
  let cm0[k] = (a0 + b0)/2
  let dv[k] = (a1 - b1) - (a0 - b0)
  let k = k + 1
end

* start state: every copy's output CM within 30 mV of vcm
let vocm0_mv = 1e3*vecmax(abs(cm0 - vmid))
if vocm0_mv > 30
  echo "Error: output CM $&vocm0_mv mV from vcm at the start sample: not settled"
  quit 1
end

* DM change over the step cycle; a dead or railed block moves no charge and fails here
let dvn_pos = dv[0]
let dvl_pos = dv[1]
let dvn_neg = dv[2]
let dvl_neg = dv[3]
let terr_pos = 100*abs(dvl_pos - dvid)/dvid
let terr_neg = 100*abs(dvl_neg + dvid)/dvid
if terr_pos > 10 | terr_neg > 10
  echo "Error: settled transfer more than 10 % from CS1/CI1 (in - d): $&dvl_pos $&dvl_neg V against +-$&dvid V"
  quit 1
end
let unsettled_pos_pct = 100*abs(dvn_pos - dvl_pos)/abs(dvl_pos)
let unsettled_neg_pct = 100*abs(dvn_neg - dvl_neg)/abs(dvl_neg)
let unsettled_pct = max(unsettled_pos_pct, unsettled_neg_pct)
let transfer_err_pct = max(terr_pos, terr_neg)
let dvl_pos_mv = dvl_pos*1e3
let dvl_neg_mv = dvl_neg*1e3
print unsettled_pct unsettled_pos_pct unsettled_neg_pct dvl_pos_mv dvl_neg_mv transfer_err_pct vocm0_mv
.endc
.end
