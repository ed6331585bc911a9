* bd_mod: botdelta second-order CIFB delta-sigma modulator
.subckt bd_mod inp inn vrefp vrefn vcm clk mode bs vdd vss

Xclk    clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  bd_clkgen
Xi1     inp inn d1p d1n x1p x1n s1p s1n vctl1 vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss  bd_int1
Xi2     x1p x1n d2p d2n x2p x2n s2p s2n vctl2 vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss  bd_int2
Xcmp    x2p x2n p1 bs bsb vdd vss  bd_cmp
Xdac    bs bsb vrefp vrefn d1p d1n d2p d2n vdd vss  bd_dac

* wire loads between blocks, removed once the top is drawn
CWx1p   x1p  vss  20f
CWx1n   x1n  vss  20f
CWx2p   x2p  vss  10f
CWx2n   x2n  vss  10f
CWd1p   d1p  vss  30f
CWd1n   d1n  vss  30f
CWd2p   d2p  vss  20f
CWd2n   d2n  vss  20f
.ends bd_mod
