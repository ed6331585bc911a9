* bd_dac: one-bit reference DAC, one TG mux pair per integrator: d1p = y ? vrefp : vrefn, d1n the
* other; d2p/d2n the same for the second integrator. No static current.
* Ports: y yb vrefp vrefn d1p d1n d2p d2n vdd vss.  Budget: reference charge only, plus the gate
* drive of the switches when y changes (architecture.md, Blocks, ports and budgets).
* Loads: d1p/d1n each take CS1's bottom plates (1 pF) in phi2 and settle to 1e-4 of 0.8 V well
* inside phi2 (about 190 ns in Mode A); d2p/d2n take 0.2 pF. Sizes set at ss_cold and sf_cold
* (1.7 V, -40 C): at vrefp = 1.3 V only the PMOS conducts (0.4 V of gate drive for the NMOS), at
* vrefn = 0.5 V only the NMOS, so each half is sized on its own. The vrefp PMOS (body at vdd,
* 1.3 V source) is the slow side: about 2.6 kOhm at ss_cold, 2.6 ns against 1 pF (phase/7 is 27 ns);
* a 0.8 V step onto 1 pF is within 0.1 mV 30 ns into phi2 with a near-ideal series switch, and 50 ns
* with a TG stand-in (W 4/8) for the integrator's switch, at ss_cold and sf_cold (hand runs
* recorded in the design notes, DAC settling).
* y/yb come from the comparator's SR latch (q/qb): each drives one inverter only, and each inverter
* drives the other rail's gates (ys = not yb, ysb = not y). The SR latch moves one output before
* the other, and the vrefp PMOS turns on below 0.6 V of gate while the vrefn NMOS turns off below
* 1.1 V, so a mux breaks before it makes on either edge (by these thresholds; not yet simulated
* on its own).
.subckt bd_dac y yb vrefp vrefn d1p d1n d2p d2n vdd vss
* name  d     g     s      b     model                    size             reason
XBYP    ysb   y     vdd    vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15       $ gate driver: about 35 fF of TG gates in well under 1 ns
XBYN    ysb   y     vss    vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15       $ gate driver
XBBP    ys    yb    vdd    vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15       $ gate driver, matched
XBBN    ys    yb    vss    vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15       $ gate driver, matched
* -- integrator 1 (1 pF a side): d1p = ys ? vrefp : vrefn
XA1P    d1p   ysb   vrefp  vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ vrefp to d1p: PMOS carries 1.3 V, about 2.6 kOhm at ss_cold
XA1N    d1p   ys    vrefp  vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ TG partner (helps at ff_hot and 1.9 V)
XB1N    d1p   ysb   vrefn  vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ vrefn to d1p: NMOS carries 0.5 V, a few times faster than the PMOS side
XB1P    d1p   ys    vrefn  vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ TG partner
XC1P    d1n   ys    vrefp  vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ vrefp to d1n when y = 0
XC1N    d1n   ysb   vrefp  vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ TG partner
XD1N    d1n   ys    vrefn  vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ vrefn to d1n when y = 1
XD1P    d1n   ysb   vrefn  vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ TG partner
* -- integrator 2 (0.2 pF a side): the same at half width
XA2P    d2p   ysb   vrefp  vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15       $ vrefp to d2p: 0.2 pF, half width is ample
XA2N    d2p   ys    vrefp  vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15       $ TG partner
XB2N    d2p   ysb   vrefn  vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15       $ vrefn to d2p
XB2P    d2p   ys    vrefn  vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15       $ TG partner
XC2P    d2n   ys    vrefp  vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15       $ vrefp to d2n when y = 0
XC2N    d2n   ysb   vrefp  vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15       $ TG partner
XD2N    d2n   ys    vrefn  vss   sky130_fd_pr__nfet_01v8  W=1 L=0.15       $ vrefn to d2n when y = 1
XD2P    d2n   ysb   vrefn  vdd   sky130_fd_pr__pfet_01v8  W=2 L=0.15       $ TG partner
.ends bd_dac
