* bd_clkgen: two-phase non-overlapping clock generator with delayed bottom-plate phases
.subckt bd_clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* input buffers
XCK1P   ck1   clk   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  $ small: clk is an external line
XCK1N   ck1   clk   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XCK2P   ck2   ck1   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XCK2N   ck2   ck1   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* cross-coupled nor pair
XN1PA   a1x   ck1   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XN1PB   a1    f2    a1x   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XN1NA   a1    ck1   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XN1NB   a1    f2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XN2PA   a2x   ck2   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XN2PB   a2    f1    a2x   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XN2NA   a2    ck2   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XN2NB   a2    f1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* phase 1 drivers
* p1 goes through an always-on TG and p1b through an inverter, so both complements see two
* stages and cross together.
XA1P    n1    a1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XA1N    n1    a1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XT1N    t1    vdd   n1    vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ always-on TG: one inverter's delay, so p1 and p1b cross together
XT1P    t1    vss   n1    vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB1P    u1    n1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB1N    u1    n1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XD1P    p1    t1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ 60 fF in about 0.5 ns
XD1N    p1    t1    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XE1P    p1b   u1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XE1N    p1b   u1    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* phase 1 bottom-plate delay
XL1P    m1    n1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ L = 0.8: 0.55 ns at ff_hot to 0.83 ns at ss_cold
XL1N    m1    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XL2P    nd1   m1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XL2N    nd1   m1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XT2N    t1d   vdd   nd1   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XT2P    t1d   vss   nd1   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB2P    u1d   nd1   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB2N    u1d   nd1   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XD2P    p1d   t1d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD2N    p1d   t1d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XE2P    p1db  u1d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XE2N    p1db  u1d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58

* phase 1 feedback to nor 2
XF1P    g1    p1d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ L = 2: sets the gap at ff_hot
XF1N    g1    p1d   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XF2P    f1    g1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XF2N    f1    g1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* phase 2, as phase 1
XA3P    n2    a2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XA3N    n2    a2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XT3N    t2    vdd   n2    vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XT3P    t2    vss   n2    vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB3P    u2    n2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB3N    u2    n2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XD3P    p2    t2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD3N    p2    t2    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XE3P    p2b   u2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XE3N    p2b   u2    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XL3P    m2    n2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XL3N    m2    n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XL4P    nd2   m2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XL4N    nd2   m2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XT4N    t2d   vdd   nd2   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XT4P    t2d   vss   nd2   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB4P    u2d   nd2   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XB4N    u2d   nd2   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XD4P    p2d   t2d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XD4N    p2d   t2d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XE4P    p2db  u2d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XE4N    p2db  u2d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XF3P    g2    p2d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XF3N    g2    p2d   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XF4P    f2    g2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XF4N    f2    g2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
.ends bd_clkgen
