* stand-in for bd_mod (mod_sine): known decisions and x1 per clock cycle
.subckt bd_mod inp inn vrefp vrefn vcm clk mode bs vdd vss

* cycle n runs from n period to (n + 1) period, phi2 (clk low) in its first half
BN      n      0      V = floor(time/({period}))

* p1 follows clk by clock_delay, through a matched line
BCK     ckb    0      V = v(clk)
TCK     ckb    0      ckd    0      Z0=50 TD={clock_delay}
RCK     ckd    0      50
BP1     p1     0      V = v(ckd)

* the decision made at p1's rise in cycle m reaches bs 2 ns later: 1 where mod(m, 3) = 0 or
* mod(m, 5) = 1. n and m are node voltages, so every test on them keeps half a cycle of margin
BM      m      0      V = floor((time - 2e-9 - ({clock_delay}))/({period}) - 0.5)
BD3     d3     0      V = v(m) - 3*floor((v(m) + 0.5)/3)
BD5     d5     0      V = v(m) - 5*floor((v(m) + 0.5)/5)
BDM     dm     0      V = ((abs(v(d3)) < 0.5) || (abs(v(d5) - 1) < 0.5) ? 1 : 0)
BBS     bs     0      V = v(vdd)*v(dm)

* x1 differential: 20 mV (mod(n, 7) - 3) from mid phi2 to mid phi1 of cycle n, -0.15 V from mid
* phi1 to the next mid phi2
BX7     x7     0      V = v(n) - 7*floor((v(n) + 0.5)/7)
BW      window 0      V = ((time/({period}) - v(n) >= 0.25) && (time/({period}) - v(n) < 0.75) ? 1 : 0)
BXD     x1d    0      V = (v(window) > 0.5 ? 0.02*(v(x7) - 3) : -0.15)
BX1P    x1p    0      V = v(vcm) + v(x1d)/2
BX1N    x1n    0      V = v(vcm) - v(x1d)/2

* inputs, references and mode, which the deck does not read here
RIP     inp    vcm    1meg
RIN     inn    vcm    1meg
RRP     vrefp  vcm    1meg
RRN     vrefn  vcm    1meg
RMD     mode   vss    1meg
RDD     vdd    vss    1meg
.ends bd_mod
