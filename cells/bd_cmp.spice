* bd_cmp: StrongARM latch comparator with a NAND SR output latch
.subckt bd_cmp inp inn clk q qb vdd vss

* strongarm latch
XMT     t    clk  vss  vss  sky130_fd_pr__nfet_01v8      W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ full-gate tail: fast evaluation at 1.7 V
XM1     dp   inp  t    vss  sky130_fd_pr__nfet_01v8_lvt  W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ lvt: evaluates at 0.65 V CM at ss_cold
XM2     dn   inn  t    vss  sky130_fd_pr__nfet_01v8_lvt  W=2 L=0.5 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XM3     oa   ob   dp   vss  sky130_fd_pr__nfet_01v8      W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78  $ small: latch capacitance sets the power
XM4     ob   oa   dn   vss  sky130_fd_pr__nfet_01v8      W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
XM5     oa   ob   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78
XM6     ob   oa   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.6 L=0.15 AD=0.174 AS=0.174 PD=1.78 PS=1.78

* reset while clk is low
XMR1    oa   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMR2    ob   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMR3    dp   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ pair drains too: no memory of the last decision
XMR4    dn   clk  vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* output buffers
XIA1    ia   oa   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ minimum, so the SR latch's state cannot pull oa
XIA2    ia   oa   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XIB1    ib   ob   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XIB2    ib   ob   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XJA1    sa_n ia   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XJA2    sa_n ia   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XJB1    sb_n ib   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XJB2    sb_n ib   vss  vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42

* nand sr latch
XMA1    q    sa_n vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMA2    q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMA3    q    sa_n sa   vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMA4    sa   qb   vss  vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMB1    qb   sb_n vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMB2    qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMB3    qb   sb_n sb   vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XMB4    sb   q    vss  vss  sky130_fd_pr__nfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
.ends bd_cmp
