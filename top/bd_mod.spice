* bd_mod: botdelta modulator, second-order CIFB (a1 = a2 = 1, c1 = 0.2, c2 = 0.4), single bit.
* Ports: inp inn vrefp vrefn vcm clk mode bs vdd vss.  Budget: <= 31 uA at tt in Mode A (56 uW),
* <= 3.1 uA in Mode B (architecture.md, Blocks, ports and budgets). mode: 0 = Mode A, 1 = Mode B.
* Timing (architecture.md, Timing): clk high is phi1, clk low is phi2. The comparator decides on
* p1's rise from x2 (held in phi1), the DAC settles d1/d2 in phi1, both integrators integrate in
* phi2; bs is the latched decision, also the DAC's select.
* Test points of the integrators (sp/sn summing nodes, vctl) are left open here (R6, R7).
.subckt bd_mod inp inn vrefp vrefn vcm clk mode bs vdd vss
* name  ports                                                                    cell        reason
Xclk    clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss                              bd_clkgen   $ two-phase non-overlap, delayed bottom-plate phases
Xi1     inp inn d1p d1n x1p x1n s1p s1n vctl1 vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int1  $ CS1 1p, CI1 5p: c1 = 0.2
Xi2     x1p x1n d2p d2n x2p x2n s2p s2n vctl2 vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int2  $ CS2 .2p, CI2 .5p: c2 = 0.4
Xcmp    x2p x2n p1 bs bsb vdd vss                                                bd_cmp      $ StrongARM + SR: bs = 1 when x2p > x2n
Xdac    bs bsb vrefp vrefn d1p d1n d2p d2n vdd vss                               bd_dac      $ d1p = bs ? vrefp : vrefn (negative feedback)
* Wire loads between blocks, estimated until the top is drawn.
CWx1p   x1p  vss  20f    $ wire load: int1 output to int2 input, removed once drawn
CWx1n   x1n  vss  20f    $ wire load: int1 output to int2 input, removed once drawn
CWx2p   x2p  vss  10f    $ wire load: int2 output to comparator, removed once drawn
CWx2n   x2n  vss  10f    $ wire load: int2 output to comparator, removed once drawn
CWd1p   d1p  vss  30f    $ wire load: DAC to CS1 bottom plates, removed once drawn
CWd1n   d1n  vss  30f    $ wire load: DAC to CS1 bottom plates, removed once drawn
CWd2p   d2p  vss  20f    $ wire load: DAC to CS2 bottom plates, removed once drawn
CWd2n   d2n  vss  20f    $ wire load: DAC to CS2 bottom plates, removed once drawn
.ends bd_mod
