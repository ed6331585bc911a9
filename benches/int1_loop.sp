int1_loop: bd_int1 phi2 differential loop gain about the running operating point (design review R6)
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param ncyc = 96
.param tend = {ncyc*tper + tper/2 - 5n}
.param cload = 0.22p
.options reltol=1e-5 abstol=1e-14 vntol=1e-8

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Vmode   mode   0  {mode*vdd}
* inputs and DAC levels at vcm
Vip     inp    0  {vcm}
Vin     inn    0  {vcm}
Vdp     dp     0  {vcm}
Vdn     dn     0  {vcm}
* phases: unit pulses (phi2 = clk low first half, phi1 second half; 1 ns edges; p1/p2 fall 1 ns
* before p1d/p2d; 2 ns from p1d/p2d low to the other's rise) scaled by vdd; hold = 1 freezes phi2
Vhold   hold   0  0
Vk2     k2     0  PULSE(0 1 0 1n 1n {tper/2-5n} {tper})
Vk2d    k2d    0  PULSE(0 1 0 1n 1n {tper/2-4n} {tper})
Vk1     k1     0  PULSE(0 1 {tper/2} 1n 1n {tper/2-5n} {tper})
Vk1d    k1d    0  PULSE(0 1 {tper/2} 1n 1n {tper/2-4n} {tper})
Bp2     p2s     0  V = {vdd}*max(v(k2), v(hold))
Bp2d    p2ds    0  V = {vdd}*max(v(k2d), v(hold))
Bp1     p1s     0  V = {vdd}*v(k1)*(1 - v(hold))
Bp1d    p1ds    0  V = {vdd}*v(k1d)*(1 - v(hold))
Bp2b    p2bs    0  V = {vdd}*(1 - max(v(k2), v(hold)))
Bp2db   p2dbs   0  V = {vdd}*(1 - max(v(k2d), v(hold)))
Bp1b    p1bs    0  V = {vdd}*(1 - v(k1)*(1 - v(hold)))
Bp1db   p1dbs   0  V = {vdd}*(1 - v(k1d)*(1 - v(hold)))
* next stage's sampling load (CS2 0.2 pF and its switches)
CLP     outp   vcm  {cload}
CLN     outn   vcm  {cload}
* holds, open during the transient (1e18 Ohm); set after it: vctl through 1 Ohm, each CI and each
* summing node to PMOS gate (gp has no DC path) through 1 GOhm
Vctlh   vctlh  0    {vcm}
Rctlh   vctl   vctlh  1e18
Vcip    cip    outp 0
Rcip    sp     cip  1e18
Vcin    cin    outn 0
Rcin    sn     cin  1e18
Vgpp    gph    sp   0
Rgpp    xdut.gpp  gph  1e18
Vgpn    gnh    sn   0
Rgpn    xdut.gpn  gnh  1e18
* differential test currents for the two-port (DC 0); + into sp and outp, out of sn and outn
Iis     sn     sp   DC 0 AC 0
Iio     outn   outp DC 0 AC 0

* sources reach the block through 1 kOhm
Rp2     p2s    p2    1k
Rp2d    p2ds   p2d   1k
Rp1     p1s    p1    1k
Rp1d    p1ds   p1d   1k
Rp2b    p2bs   p2b   1k
Rp2db   p2dbs  p2db  1k
Rp1b    p1bs   p1b   1k
Rp1db   p1dbs  p1db  1k

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1
* start near the balanced state: vctl from gmin at t = 0 (all switches open) sat at -0.33 V and the
* CMFB took > 64 cycles to recover at ss_cold and sf_cold (docs/design-notes.md, Benches, 3); the
* PMOS gates at vcm, as a battery charged from y = vcm puts them
.ic v(sp)={vcm} v(sn)={vcm} v(outp)={vcm} v(outn)={vcm} v(vctl)={vcm} v(xdut.g)={vcm} v(xdut.y)={vcm} v(xdut.cfl)={vcm}
+ v(xdut.gpp)={vcm} v(xdut.gpn)={vcm}

.tran {tper/200} {tend} 0 {tper/100}
.csparam tp = {tper}
.csparam cl = {cload}

.control
save v(outp) v(outn) v(sp) v(sn) v(vctl) v(xdut.gpp) v(xdut.gpn) v(cip) v(cin) v(gph) v(gnh)
run
* --- 1, 2: the end of phi2 in the last cycle, and one cycle earlier (settling) ---
let nl = length(v(outp)) - 1
let op_t = v(outp)[nl]
let on_t = v(outn)[nl]
let sp_t = v(sp)[nl]
let sn_t = v(sn)[nl]
let gp_t = v(xdut.gpp)[nl]
let gn_t = v(xdut.gpn)[nl]
let vctl_v = v(vctl)[nl]
let te = time[nl] - tp
let op_e = 1e3
let on_e = 1e3
let ctl_e = 1e3
let sp_e = 1e3
let sn_e = 1e3
let gp_e = 1e3
let gn_e = 1e3
meas tran op_e find v(outp) at=$&te
meas tran on_e find v(outn) at=$&te
meas tran ctl_e find v(vctl) at=$&te
meas tran sp_e find v(sp) at=$&te
meas tran sn_e find v(sn) at=$&te
meas tran gp_e find v(xdut.gpp) at=$&te
meas tran gn_e find v(xdut.gpn) at=$&te
if abs(op_e) > 100 | abs(on_e) > 100 | abs(ctl_e) > 100 | abs(sp_e) > 100 | abs(sn_e) > 100 | abs(gp_e) > 100 | abs(gn_e) > 100
  echo "Error: a node one cycle before the end not measured"
  quit 1
end
let dcm_mv = 1e3*abs((op_t + on_t)/2 - (op_e + on_e)/2)
let dctl_mv = 1e3*abs(vctl_v - ctl_e)
let dlev_mv = 1e3*max(abs((gp_t - sp_t) - (gp_e - sp_e)), abs((gn_t - sn_t) - (gn_e - sn_e)))
if dcm_mv > 1 | dctl_mv > 1 | dlev_mv > 1
  echo "Error: the transient is not settled (output CM moved $&dcm_mv mV, vctl $&dctl_mv mV, a gp level $&dlev_mv mV in the last cycle)"
  quit 1
end
let vcip_v = sp_t - op_t
let vcin_v = sn_t - on_t
let vgpp_v = gp_t - sp_t
let vgpn_v = gn_t - sn_t
* the next analyses open new plots: keep the transient's values as variables
set op_t = "$&op_t"
set on_t = "$&on_t"
set sp_t = "$&sp_t"
set sn_t = "$&sn_t"
set gp_t = "$&gp_t"
set gn_t = "$&gn_t"
set vctl_t = "$&vctl_v"
set dcm_t = "$&dcm_mv"
set vcip_s = "$&vcip_v"
set vcin_s = "$&vcin_v"
set vgpp_s = "$&vgpp_v"
set vgpn_s = "$&vgpn_v"
* --- 3: hold and re-solve the operating point in phi2 ---
alter vhold = 1
alter vctlh = $&vctl_v
alter rctlh = 1
alter vcip = $&vcip_v
alter vcin = $&vcin_v
alter rcip = 1e9
alter rcin = 1e9
alter vgpp = $&vgpp_v
alter vgpn = $&vgpn_v
alter rgpp = 1e9
alter rgpn = 1e9
op
* The junctions of the summing nodes and gates leak a few pA at the hot corners, which the 1 GOhm
* holds carry as mV; one pass sets each hold's source to the voltage it needs with that drop.
let dci_p = v(sp) - v(cip)
let dci_n = v(sn) - v(cin)
let dgp_p = v(xdut.gpp) - v(gph)
let dgp_n = v(xdut.gpn) - v(gnh)
let hold_corr_mv = 1e3*max(max(abs(dci_p), abs(dci_n)), max(abs(dgp_p), abs(dgp_n)))
if hold_corr_mv > 20
  echo "Error: more than 20 pA through a 1 GOhm hold ($&hold_corr_mv mV): a leaking or railed block"
  quit 1
end
let vcip_v = $vcip_s - dci_p
let vcin_v = $vcin_s - dci_n
let vgpp_v = $vgpp_s - dgp_p
let vgpn_v = $vgpn_s - dgp_n
alter vcip = $&vcip_v
alter vcin = $&vcin_v
alter vgpp = $&vgpp_v
alter vgpn = $&vgpn_v
set hold_corr_mv = "$&hold_corr_mv"
op
let dvop = vector(6) + 1
let dvop[0] = abs(v(outp) - $op_t)
let dvop[1] = abs(v(outn) - $on_t)
let dvop[2] = abs(v(sp) - $sp_t)
let dvop[3] = abs(v(sn) - $sn_t)
let dvop[4] = abs(v(xdut.gpp) - $gp_t)
let dvop[5] = abs(v(xdut.gpn) - $gn_t)
let dvop_mv = 1e3*vecmax(dvop)
let vocm_o = (v(outp) + v(outn))/2
let level_o = 1e3*(v(xdut.gpp) - v(sp) + v(xdut.gpn) - v(sn))/2
set vocm_v = "$&vocm_o"
set dvop_mv = "$&dvop_mv"
set level_mv = "$&level_o"
if dvop_mv > 5
  echo "Error: the held operating point moved $&dvop_mv mV from the transient (limit 5 mV)"
  quit 1
end
* --- 4: the PMOS's share of the gain, alpha_p = gm_p / (gm_n + gm_p) ---
* At 0.1 Hz the 1 GOhm holds close the loop: a differential drive in series with the gp holds puts
* sp - sn at -alpha_p A/(1 + A) of it, one in series with the CI holds at 1/(1 + A) of it.
alter @vgpp[acmag] = 1
alter @vgpn[acmag] = 1
alter @vgpn[acphase] = 180
ac lin 1 0.1 0.1
let sgp = real(v(sp) - v(sn))/2
set sgp = "$&sgp"
alter @vgpp[acmag] = 0
alter @vgpn[acmag] = 0
alter @vcip[acmag] = 1
alter @vcin[acmag] = 1
alter @vcin[acphase] = 180
ac lin 1 0.1 0.1
let sci = real(v(sp) - v(sn))/2
alter @vcip[acmag] = 0
alter @vcin[acmag] = 0
if sci < 0 | sci > 0.5
  echo "Error: the loop at 0.1 Hz is not a negative-feedback loop gain > 1 (1/(1 + A) = $&sci)"
  quit 1
end
let alpha_p = -$sgp/(1 - sci)
set alpha_t = "$&alpha_p"
if alpha_p < 0.02 | alpha_p > 0.98
  echo "Error: the gp drive reaches the summing nodes as alpha_p = $&alpha_p: no gp in the cell, or a gp hold that misses it"
  quit 1
end
* --- 5: differential two-port by current injection, two AC runs ---
* The loop can't be cut in a wire (sp is one net of gates, CI and CS), so the return ratio of the
* amplifier's gm comes from the two-port: T = z12 (z12 - z21) / (z11 z22 - z12^2).
alter @iis[acmag] = 1
alter @iio[acmag] = 0
ac dec 50 1 1g
let z11 = v(sp) - v(sn)
let z21 = v(outp) - v(outn)
set acp = $curplot
alter @iis[acmag] = 0
alter @iio[acmag] = 1
ac dec 50 1 1g
let z12 = v(sp) - v(sn)
let z22 = v(outp) - v(outn)
let z11 = {$acp}.z11
let z21 = {$acp}.z21
let tl = z12*(z12 - z21)/(z11*z22 - z12*z12)
* bare cell: y22 less the external load's j w CL/2, back to T
let w = 2*pi*real(frequency)
let dz = z11*z22 - z12*z21
let y11 = z22/dz
let y12 = -z12/dz
let y21 = -z21/dz
let y22 = z11/dz - j(w*cl/2)
let tb = -(y21 - y12)*y12/(y11*y22 - y12*y12)
* first fall of |T| through 1, interpolated in log f; phase unwrapped from DC
let f = real(frequency)
let np = length(f)
let res = vector(4)
let vt = vector(np)
let k = 0
while k < 2
  if k < 1
    let vt = tl
  else
    let vt = tb
  end
  let m = mag(vt)
  let ph = 180/pi*cph(vt)
  if abs(ph[0]) > 45 | m[0] < 1
    echo "Error: T at the lowest frequency is not a negative-feedback loop gain > 1"
    quit 1
  end
  let fu = -1
  let pu = 0
  let i = 1
  while i < np
    if fu < 0 & m[i-1] >= 1 & m[i] < 1
      let a = ln(m[i-1])/(ln(m[i-1]) - ln(m[i]))
      let fu = exp(ln(f[i-1]) + a*(ln(f[i]) - ln(f[i-1])))
      let pu = ph[i-1] + a*(ph[i] - ph[i-1])
    end
    let i = i + 1
  end
  if fu < 0
    echo "Error: no unity-gain crossing of the loop gain below 1 GHz"
    quit 1
  end
  let res[2*k] = fu
  let res[2*k+1] = 180 + pu
  let k = k + 1
end
let ugf_hz = res[0]
let pm_deg = res[1]
let ugf_bare_hz = res[2]
let pm_bare_deg = res[3]
let t_dc_db = db(tl[0])
let vctl_v = $vctl_t
let vocm_v = $vocm_v
let hold_corr_mv = $hold_corr_mv
let dvop_mv = $dvop_mv
let dcm_mv = $dcm_t
let alpha_p = $alpha_t
let level_mv = $level_mv
print pm_deg ugf_hz pm_bare_deg ugf_bare_hz t_dc_db vctl_v vocm_v dvop_mv dcm_mv alpha_p level_mv hold_corr_mv
.endc
.end
