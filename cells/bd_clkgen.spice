* bd_clkgen: two-phase non-overlapping clock generator (cross-coupled NOR), with delayed
* bottom-plate phases and exact complements, from clk (clk high is phi1, clk low is phi2).
* Ports: clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss.  Budget: <= 6 uA at tt in Mode A with about
* 60 fF on every output (architecture.md, Blocks, ports and budgets; loads are the bench's).
* Timing (architecture.md, Timing): p1 and p2 never overlap, gap >= 2 ns at vdd/2 at every corner
* (ff_hot, the fastest, sets the feedback delay); p1d falls 0.5 to 1 ns after p1, p2d after p2
* (two long-channel stages, a PMOS and an NMOS edge, so the skewed corners partly cancel).
* Per phase (x = 1, 2): a NOR output ax starts the phase; nx = not ax; px and pxb are driven from
* nx through a TG (px) and through an inverter (pxb), so both complements see two stages and cross
* together; two delay stages make ndx from nx, split the same way into pxd and pxdb. The other
* NOR is held by pxd through two more delay stages (fx), so a phase opens only after the other
* phase's bottom-plate line has fallen: gap = (pxd after px) + feedback delay + NOR + driver.
* Gates are small: the 8 x 60 fF of load cost about 2.2 uA at tt in Mode A, the rest is internal.
.subckt bd_clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
* name  d     g     s     b     model                    size             reason
* -- input buffers: ck1 = not clk ends phi1 (NOR1), ck2 = clk ends phi2 (NOR2); 1 ns input edges
XCK1P   ck1   clk   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ input inverter, small: clk is an external line
XCK1N   ck1   clk   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ input inverter
XCK2P   ck2   ck1   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ second inverter: clk buffered for NOR2
XCK2N   ck2   ck1   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ second inverter
* -- NOR1: a1 = not (ck1 or f2); NOR2: a2 = not (ck2 or f1)
XN1PA   a1x   ck1   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ series PMOS, twice the NMOS width
XN1PB   a1    f2    a1x   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ series PMOS
XN1NA   a1    ck1   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ ends phi1 on clk's fall
XN1NB   a1    f2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ holds phi1 off while phi2 lines are up
XN2PA   a2x   ck2   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ NOR2, mirror of NOR1
XN2PB   a2    f1    a2x   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ series PMOS
XN2NA   a2    ck2   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ ends phi2 on clk's rise
XN2NB   a2    f1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ holds phi2 off while phi1 lines are up
* -- phase 1: n1 = not a1; p1 = not n1 (via TG), p1b = not not n1
XA1P    n1    a1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ splitter inverter
XA1N    n1    a1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ splitter inverter
XT1N    t1    vdd   n1    vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ always-on TG: delay of one small inverter, so p1 and p1b cross together
XT1P    t1    vss   n1    vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ always-on TG
XB1P    u1    n1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ inverter path to p1b
XB1N    u1    n1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ inverter path to p1b
XD1P    p1    t1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver: 60 fF in about 0.5 ns
XD1N    p1    t1    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
XE1P    p1b   u1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver, matched to p1's
XE1N    p1b   u1    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
* -- phase 1 delay: n1 -> m1 -> nd1 (two long-channel stages) -> p1d (via TG), p1db
XL1P    m1    n1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 1 (its NMOS edge delays p1d's fall); L = 0.8: 0.55 ns at ff_hot to 0.83 ns at ss_cold
XL1N    m1    n1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 1
XL2P    nd1   m1    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 2 (its PMOS edge delays p1d's fall)
XL2N    nd1   m1    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 2
XT2N    t1d   vdd   nd1   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ always-on TG, as for p1
XT2P    t1d   vss   nd1   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ always-on TG
XB2P    u1d   nd1   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ inverter path to p1db
XB2N    u1d   nd1   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ inverter path to p1db
XD2P    p1d   t1d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver
XD2N    p1d   t1d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
XE2P    p1db  u1d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver
XE2N    p1db  u1d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
* -- phase 1 feedback: f1 = p1d delayed by two long-channel stages, holds NOR2
XF1P    g1    p1d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2       $ feedback delay 1: sets the gap at ff_hot
XF1N    g1    p1d   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2       $ feedback delay 1
XF2P    f1    g1    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2       $ feedback delay 2
XF2N    f1    g1    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2       $ feedback delay 2
* -- phase 2: the same, from a2
XA3P    n2    a2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ splitter inverter
XA3N    n2    a2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ splitter inverter
XT3N    t2    vdd   n2    vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ always-on TG
XT3P    t2    vss   n2    vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ always-on TG
XB3P    u2    n2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ inverter path to p2b
XB3N    u2    n2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ inverter path to p2b
XD3P    p2    t2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver
XD3N    p2    t2    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
XE3P    p2b   u2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver
XE3N    p2b   u2    vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
XL3P    m2    n2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 1
XL3N    m2    n2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 1
XL4P    nd2   m2    vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 2
XL4N    nd2   m2    vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=0.8     $ delay stage 2
XT4N    t2d   vdd   nd2   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ always-on TG
XT4P    t2d   vss   nd2   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ always-on TG
XB4P    u2d   nd2   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15    $ inverter path to p2db
XB4N    u2d   nd2   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15    $ inverter path to p2db
XD4P    p2d   t2d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver
XD4N    p2d   t2d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
XE4P    p2db  u2d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=4 L=0.15       $ driver
XE4N    p2db  u2d   vss   vss   sky130_fd_pr__nfet_01v8  W=2 L=0.15       $ driver
XF3P    g2    p2d   vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2       $ feedback delay 1
XF3N    g2    p2d   vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2       $ feedback delay 1
XF4P    f2    g2    vdd   vdd   sky130_fd_pr__pfet_01v8  W=0.42 L=2       $ feedback delay 2
XF4N    f2    g2    vss   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=2       $ feedback delay 2
.ends bd_clkgen
