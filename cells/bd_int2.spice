* bd_int2: second integrator, fully differential SC integrator on current-starved lvt inverters with an integrating SC-CMFB
.subckt bd_int2 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* sampling capacitors
XCSP1   tpp  bpp   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCSP2   tpp  bpp   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCSN1   tpn  bpn   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCSN2   tpn  bpn   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
CWBPP   bpp  vss   20f                                         $ bottom plate 10 %, removed once drawn
CWBPN   bpn  vss   20f                                         $ bottom plate 10 %, removed once drawn

* integrating capacitors
XCIP1   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIP2   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIP3   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIP4   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIP5   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIN1   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIN2   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIN3   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIN4   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
XCIN5   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92
CWOP    outp vss   80f                                         $ bottom plates 10 % and wiring, removed once drawn
CWON    outn vss   80f                                         $ bottom plates 10 % and wiring, removed once drawn
CWSP    sp   vss   20f                                         $ summing-node wiring, removed once drawn
CWSN    sn   vss   20f                                         $ summing-node wiring, removed once drawn

* sampling switches
XSIPN   inp  p1d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26  $ lvt: 0.9 V plates at 1.7 V, -40 C
XSIPP   inp  p1db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XSINN   inn  p1d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XSINP   inn  p1db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XSDPN   dp   p2d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XSDPP   dp   p2db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XSDNN   dn   p2d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XSDNP   dn   p2db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XSCPN   vcm  p1    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XSCPP   vcm  p1b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XSCNN   vcm  p1    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XSCNP   vcm  p1b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XSSPN   sp   p2    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XSSPP   sp   p2b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94
XSSNN   sn   p2    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XSSNP   sn   p2b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.4872 AS=0.4872 PD=3.94 PS=3.94

* amplifier group 1
XP1P    outp sp    h1    vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ trips at 0.9 V with the header nearly on at ss_cold, sf_cold
XN1P    outp sp    f1    vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ long L: gds sets the gain; weak inversion, so gm holds
XP1N    outn sn    h1    vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=4 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XN1N    outn sn    f1    vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=6 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XH1     h1   vctl  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=12 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ lvt header: 3x less current spread than regular Vt; L sets 0.27 uA at tt
XF1     f1   vctl  vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=12 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ lvt footer, as the header
CWH1    h1   vss   2f                                          $ wiring, removed once drawn
CWF1    f1   vss   2f                                          $ wiring, removed once drawn

* amplifier group 2
XP2P    o2p  sp    h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=12 L=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58  $ group 1 x 6 in W at 12 times its current: less gate on sp
XN2P    o2p  sp    f2    vss   sky130_fd_pr__nfet_01v8_lvt  W=2.52 L=6 AD=0.7308 AS=0.7308 PD=5.62 PS=5.62  $ group 1 x 6 in W
XP2N    o2n  sn    h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=12 L=4 AD=3.48 AS=3.48 PD=24.58 PS=24.58
XN2N    o2n  sn    f2    vss   sky130_fd_pr__nfet_01v8_lvt  W=2.52 L=6 AD=0.7308 AS=0.7308 PD=5.62 PS=5.62
XH2     h2   vctl  hs2   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42   $ about 12 times XH1's current at 1/12 of its gate area on vctl
XF2     f2   vctl  fs2   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=1 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42   $ as XH2
CWH2    h2   vss   5f                                          $ wiring, removed once drawn
CWF2    f2   vss   5f                                          $ wiring, removed once drawn

* group 2 off in mode b
XMIN    modeb mode  vss   vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMIP    modeb mode  vdd   vdd  sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XGH     hs2  mode  vdd   vdd   sky130_fd_pr__pfet_01v8      W=2 L=0.15 AD=0.58 AS=0.58 PD=4.58 PS=4.58     $ in the supply path, not on vctl: no leakage onto vctl
XGF     fs2  modeb vss   vss   sky130_fd_pr__nfet_01v8      W=1 L=0.15 AD=0.29 AS=0.29 PD=2.58 PS=2.58     $ in the supply path, not on vctl
XO2PN   o2p  modeb outp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42  $ open in mode b: the off fingers would load the output
XO2PP   o2p  mode  outp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XO2NN   o2n  modeb outn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XO2NP   o2n  mode  outn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* cmfb coupling capacitors
XCCP    vctl outp  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39
XCCN    vctl outn  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39

* cmfb refresh capacitors
XCRP    crtp crbp  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39
XCRN    crtn crbn  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39
CWCRP   crbp vss   3f                                          $ bottom plate 10 %, removed once drawn
CWCRN   crbn vss   3f                                          $ bottom plate 10 %, removed once drawn
XRT1N   outp p2    crtp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT1P   outp p2b   crtp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRT2N   outn p2    crtn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT2P   outn p2b   crtn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB1N   vctl p2    crbp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB1P   vctl p2b   crbp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB2N   vctl p2    crbn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB2P   vctl p2b   crbn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRT3N   vcm  p1    crtp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT3P   vcm  p1b   crtp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRT4N   vcm  p1    crtn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT4P   vcm  p1b   crtn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB3N   y    p1    crbp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB3P   y    p1b   crbp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB4N   y    p1    crbn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB4P   y    p1b   crbn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* cmfb reference integrator
XCXP    g    cxlp  sky130_fd_pr__cap_mim_m3_1  W=2.59 L=2.59
XCXN    g    cxln  sky130_fd_pr__cap_mim_m3_1  W=2.59 L=2.59
XCF     cfl  y     sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ Cf 100 fF: 2 Cx/Cf = 0.3 a cycle
CWCX    g    vss   5f                                          $ wiring, removed once drawn
CWCF    y    vss   10f                                         $ bottom plate 10 %, removed once drawn
XXL1N   outp p2d   cxlp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL1P   outp p2db  cxlp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XXL2N   outn p2d   cxln  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL2P   outn p2db  cxln  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XXL3N   vcm  p1d   cxlp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL3P   vcm  p1db  cxlp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XXL4N   vcm  p1d   cxln  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL4P   vcm  p1db  cxln  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XFLN    g    p1    cfl   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XFLP    g    p1b   cfl   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XAZN    g    p2    y     vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XAZP    g    p2b   y     vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XAP     y    g     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42 L=12 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42    $ regular Vt at L = 12: about 0.1 uA
XAN     y    g     vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=16 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42    $ lvt at L = 16: trips near mid-supply with XAP
.ends bd_int2
