* bd_dac: one-bit reference DAC, a single-device mux a side for each integrator
.subckt bd_dac y yb vrefp vrefn d1p d1n d2p d2n vdd vss

* gate drivers
XBYP    ysb   y     vdd    vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58    $ about 17 fF of mux gates in well under 1 ns
XBYN    ysb   y     vss    vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBBP    ys    yb    vdd    vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBBN    ys    yb    vss    vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* integrator 1 mux
XA1P    d1p   ysb   vrefp  vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58    $ PMOS alone on vrefp: q = qb = 1 turns on vrefp's devices only
XB1N    d1p   ysb   vrefn  vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58    $ NMOS alone on vrefn: 0.5 V leaves it 1.2 V of gate drive at 1.7 V
XC1P    d1n   ys    vrefp  vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD1N    d1n   ys    vrefn  vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* integrator 2 mux
XA2P    d2p   ysb   vrefp  vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58    $ 0.2 pF: half width
XB2N    d2p   ysb   vrefn  vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XC2P    d2n   ys    vrefp  vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XD2N    d2n   ys    vrefn  vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58
.ends bd_dac
