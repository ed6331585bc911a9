* stand-in for bd_dac (dac): each output on vrefp or vrefn through a resistor while y and yb disagree
* (d1p = y ? vrefp : vrefn, d1n the other); a path from vrefp to vrefn while both are high and another
* while both are low; extra capacitance on d1p and d1n
.subckt bd_dac y yb vrefp vrefn d1p d1n d2p d2n vdd vss
BSEL    sel    0      V = (v(y) > 0.9 ? 1 : 0) - (v(yb) > 0.9 ? 1 : 0)

B1PP    vrefp  d1p    I = v(vrefp, d1p)*(v(sel) > 0.5 ? 1/({mux_resistance_1}) : 1e-14)
B1PN    vrefn  d1p    I = v(vrefn, d1p)*(v(sel) < -0.5 ? 1/({mux_resistance_1}) : 1e-14)
B1NP    vrefp  d1n    I = v(vrefp, d1n)*(v(sel) < -0.5 ? 1/({mux_resistance_1}) : 1e-14)
B1NN    vrefn  d1n    I = v(vrefn, d1n)*(v(sel) > 0.5 ? 1/({mux_resistance_1}) : 1e-14)
B2PP    vrefp  d2p    I = v(vrefp, d2p)*(v(sel) > 0.5 ? 1/({mux_resistance_2}) : 1e-14)
B2PN    vrefn  d2p    I = v(vrefn, d2p)*(v(sel) < -0.5 ? 1/({mux_resistance_2}) : 1e-14)
B2NP    vrefp  d2n    I = v(vrefp, d2n)*(v(sel) < -0.5 ? 1/({mux_resistance_2}) : 1e-14)
B2NN    vrefn  d2n    I = v(vrefn, d2n)*(v(sel) > 0.5 ? 1/({mux_resistance_2}) : 1e-14)

* passing states
BSH     vrefp  vrefn  I = v(vrefp, vrefn)*(min(v(y), v(yb)) > 0.9 ? 1/({short_high}) :
+                         (max(v(y), v(yb)) < 0.9 ? 1/({short_low}) : 1e-14))

CX1P    d1p    vss    {extra_cap_p}
CX1N    d1n    vss    {extra_cap_n}
.ends bd_dac

* kit-free stand-ins for the deck's own switches: switch_siemens per um of width while on, half of it
* with the gate at vdd/2; a switch that closes in one step stalls the run against the XSPICE bridges
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=0.15 AD=0 AS=0 PD=0 PS=0
BSW     d      s      I = v(d, s)*({W*switch_siemens}*0.5*(1 + tanh((v(g, b) - 0.9)/0.05)) + 1e-14)
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=0.15 AD=0 AS=0 PD=0 PS=0
BSW     d      s      I = v(d, s)*({W*switch_siemens}*0.5*(1 + tanh((v(b, g) - 0.9)/0.05)) + 1e-14)
.ends sky130_fd_pr__pfet_01v8_lvt
