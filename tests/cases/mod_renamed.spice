* stand-in for bd_mod (mod): mod_waveform.spice with x2p and x2n renamed x2a and x2b, nets the deck cannot find
.subckt bd_mod inp inn vrefp vrefn vcm clk mode bs vdd vss

* cycle n runs from n period to (n + 1) period; p1 follows clk (high in the second half) by
* clock_delay, through a matched line, until clock_stop
BN      n      0      V = floor(time/({period}))
BCK     ckb    0      V = v(clk)
TCK     ckb    0      ckd    0      Z0=50 TD={clock_delay}
RCK     ckd    0      50
BP1     p1     0      V = (time < ({clock_stop})*({period}) ? ({clock_gain})*v(ckd) : 0)

* decisions: 1 in cycles with mod(n, 8) < ones_per_8; bs takes the decision of cycle m 2 ns after p1 rises.
* n and m are node voltages, so every test on them keeps half a cycle of margin
BM      m      0      V = floor((time - 2e-9 - ({clock_delay}))/({period}) - 0.5)
BD      d      0      V = (v(n) - 8*floor((v(n) + 0.5)/8) < ({ones_per_8}) - 0.5 ? 1 : 0)
BDM     dm     0      V = (v(m) - 8*floor((v(m) + 0.5)/8) < ({ones_per_8}) - 0.5 ? 1 : 0)
BBS     bs     0      V = v(vdd)*v(dm)

* x2 from mid phi2 to mid phi1: 50 mV with the decision's sign, against it in the flip cycles, 3 mV
* against it in the small cycles; 0 in the rest of the cycle
BF      flip   0      V = ((abs(v(n) - ({flip_1})) < 0.5) || (abs(v(n) - ({flip_2})) < 0.5) || (abs(v(n) - ({flip_3})) < 0.5) || (abs(v(n) - ({flip_4})) < 0.5) || (abs(v(n) - ({flip_5})) < 0.5) ? 1 : 0)
BS      small  0      V = ((abs(v(n) - ({small_1})) < 0.5) || (abs(v(n) - ({small_2})) < 0.5) ? 1 : 0)
BW      window 0      V = ((time/({period}) - v(n) >= 0.25) && (time/({period}) - v(n) < 0.75) ? 1 : 0)
BX2     x2d    0      V = v(window)*(2*v(d) - 1)*(v(flip) + v(small) > 0.5 ? -1 : 1)*(v(small) > 0.5 ? 0.003 : 0.05)

* integrator outputs: CM cm_base above vcm, cm_peak in cm_cycle; x1 DM 0.2 V
BC1     cm1    0      V = (abs(v(n) - ({cm1_cycle})) < 0.5 ? ({cm1_peak}) : ({cm1_base}))
BC2     cm2    0      V = (abs(v(n) - ({cm2_cycle})) < 0.5 ? ({cm2_peak}) : ({cm2_base}))
BX1P    x1p    0      V = v(vcm) + v(cm1) + 0.1
BX1N    x1n    0      V = v(vcm) + v(cm1) - 0.1
BX2P    x2a    0      V = v(vcm) + v(cm2) + v(x2d)/2
BX2N    x2b    0      V = v(vcm) + v(cm2) - v(x2d)/2

* supply: supply_power at vdd, and 1 mA outside the counted cycles 84 to 340
RDD     vdd    vss    {vdd*vdd/supply_power}
BDD     vdd    vss    I = ((time < 84*({period})) || (time > 340*({period})) ? 1e-3 : 0)

* inputs, references and mode, which the deck does not read here
RIP     inp    vcm    1meg
RIN     inn    vcm    1meg
RRP     vrefp  vcm    1meg
RRN     vrefn  vcm    1meg
RMD     mode   vss    1meg
.ends bd_mod
