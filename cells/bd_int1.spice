* bd_int1: first integrator, fully differential SC integrator on current-starved inverters
.subckt bd_int1 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* sampling capacitors
XCSP1   tpp   bpp   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCSP2   tpp   bpp   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCSN1   tpn   bpn   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCSN2   tpn   bpn   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66

* integrating capacitors
XCIP1   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP2   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP3   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP4   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP5   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP6   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP7   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP8   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP9   sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIP10  sp    outp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN1   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN2   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN3   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN4   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN5   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN6   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN7   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN8   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN9   sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XCIN10  sn    outn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66

* sampling switches
XSIPN   inp   p1d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSIPP   inp   p1db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58             $ Ron x 1.1 pF << T/20
XSINN   inn   p1d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSINP   inn   p1db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSDPN   dp    p2d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSDPP   dp    p2db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSDNN   dn    p2d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSDNP   dn    p2db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSCPN   vcm   p1    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58               $ lvt: top plates at 0.9 V have little overdrive at 1.7 V, -40 C
XSCPP   vcm   p1b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSCNN   vcm   p1    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSCNP   vcm   p1b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSSPN   sp    p2    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSSPP   sp    p2b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58
XSSNN   sn    p2    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XSSNP   sn    p2b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35    AD=2.32 AS=2.32 PD=16.58 PS=16.58

* amplifier group 1
XP1P    outp  gpp   h1    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58             $ one finger of group 2's; gate level-shifted, so L = 4 needs no headroom
XN1P    outp  sp    f1    vss   sky130_fd_pr__nfet_01v8      W=1 L=16.8    AD=0.29 AS=0.29 PD=2.58 PS=2.58               $ regular Vt at Vgs = vcm sets the current (within 1.5x over the corners); 17 um2 for Mode B offset
XP1N    outn  gpn   h1    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XN1N    outn  sn    f1    vss   sky130_fd_pr__nfet_01v8      W=1 L=16.8    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XH1     h1    vctl  vdd   vdd   sky130_fd_pr__pfet_01v8      W=5.6 L=0.25  AD=1.624 AS=1.624 PD=11.78 PS=11.78           $ regular Vt: with the PMOS gates at vctl it drops 0.21 to 0.28 V, 3x its vdsat
XF1     f1    vctl  vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=5.6 L=0.5   AD=1.624 AS=1.624 PD=11.78 PS=11.78           $ lvt: nearly on at sf_cold's vctl, starves only below it

* amplifier group 2
XP2PA   o2p   gpp   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58             $ six fingers of group 1's PMOS
XP2PB   o2p   gpp   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2PC   o2p   gpp   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2PD   o2p   gpp   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2PE   o2p   gpp   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2PF   o2p   gpp   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XN2P    o2p   sp    f2    vss   sky130_fd_pr__nfet_01v8      W=3 L=8       AD=0.87 AS=0.87 PD=6.58 PS=6.58               $ 6.3x group 1's W/L at L = 8: less gate load on sp in Mode B
XP2NA   o2n   gpn   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2NB   o2n   gpn   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2NC   o2n   gpn   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2ND   o2n   gpn   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2NE   o2n   gpn   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XP2NF   o2n   gpn   h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=4       AD=2.32 AS=2.32 PD=16.58 PS=16.58
XN2N    o2n   sn    f2    vss   sky130_fd_pr__nfet_01v8      W=3 L=8       AD=0.87 AS=0.87 PD=6.58 PS=6.58
XH2A    h2    vctl  hs2   vdd   sky130_fd_pr__pfet_01v8      W=18 L=0.25   AD=5.22 AS=5.22 PD=36.58 PS=36.58             $ two fingers: 6.4x XH1
XH2B    h2    vctl  hs2   vdd   sky130_fd_pr__pfet_01v8      W=18 L=0.25   AD=5.22 AS=5.22 PD=36.58 PS=36.58
XF2A    f2    vctl  fs2   vss   sky130_fd_pr__nfet_01v8_lvt  W=18 L=0.5    AD=5.22 AS=5.22 PD=36.58 PS=36.58             $ two fingers: 6.4x XF1
XF2B    f2    vctl  fs2   vss   sky130_fd_pr__nfet_01v8_lvt  W=18 L=0.5    AD=5.22 AS=5.22 PD=36.58 PS=36.58

* pmos gate level shift
XLSP1   sp    gpp   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66                                                         $ Cls 1 pF: with Cb, 0.74 of a step on sp reaches the PMOS gates
XLSP2   sp    gpp   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XLSN1   sn    gpn   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XLSN2   sn    gpn   sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66

* battery: y - vcm in phi1, across the level shift in phi2
XCBP    cbtp  cbbp  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66                                                         $ Cb 0.5 pF; from y: charged from vctl it dragged the CMFB
XCBN    cbtn  cbbn  sky130_fd_pr__cap_mim_m3_1   W=15.66 L=15.66
XBT1PN  y     p1    cbtp  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58               $ lvt: a regular-Vt TG at 0.9 V left 2.6 % unsettled at ss_cold
XBT1PP  y     p1b   cbtp  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBB1PN  vcm   p1    cbbp  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBB1PP  vcm   p1b   cbbp  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBT2PN  gpp   p2    cbtp  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBT2PP  gpp   p2b   cbtp  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBB2PN  sp    p2    cbbp  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBB2PP  sp    p2b   cbbp  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBT1NN  y     p1    cbtn  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBT1NP  y     p1b   cbtn  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBB1NN  vcm   p1    cbbn  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBB1NP  vcm   p1b   cbbn  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBT2NN  gpn   p2    cbtn  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBT2NP  gpn   p2b   cbtn  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XBB2NN  sn    p2    cbbn  vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=0.35    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XBB2NP  sn    p2b   cbbn  vdd   sky130_fd_pr__pfet_01v8_lvt  W=2 L=0.35    AD=0.58 AS=0.58 PD=4.58 PS=4.58

* group 2 mode switches
XM2H    hs2   mode  vdd   vdd   sky130_fd_pr__pfet_01v8      W=4 L=0.15    AD=1.16 AS=1.16 PD=8.58 PS=8.58               $ 5 mV at 9 uA
XM2F    fs2   modeb vss   vss   sky130_fd_pr__nfet_01v8      W=2 L=0.15    AD=0.58 AS=0.58 PD=4.58 PS=4.58               $ 5 mV at 9 uA

* group 2 output gates
XO2PN   o2p   modeb outp  vss   sky130_fd_pr__nfet_01v8      W=2 L=0.15    AD=0.58 AS=0.58 PD=4.58 PS=4.58               $ ~2 kOhm in Mode A
XO2PP   o2p   mode  outp  vdd   sky130_fd_pr__pfet_01v8      W=4 L=0.15    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XO2NN   o2n   modeb outn  vss   sky130_fd_pr__nfet_01v8      W=2 L=0.15    AD=0.58 AS=0.58 PD=4.58 PS=4.58
XO2NP   o2n   mode  outn  vdd   sky130_fd_pr__pfet_01v8      W=4 L=0.15    AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMIN    modeb mode  vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XMIP    modeb mode  vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* cmfb coupling capacitors
XCCP    outp  vctl  sky130_fd_pr__cap_mim_m3_1   W=6.92 L=6.92
XCCN    outn  vctl  sky130_fd_pr__cap_mim_m3_1   W=6.92 L=6.92

* cmfb refresh capacitors
XCRP    crtp  crbp  sky130_fd_pr__cap_mim_m3_1   W=6.92 L=6.92
XCRN    crtn  crbn  sky130_fd_pr__cap_mim_m3_1   W=6.92 L=6.92
XRT1N   outp  p2    crtp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT1P   outp  p2b   crtp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRT2N   outn  p2    crtn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT2P   outn  p2b   crtn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB1N   vctl  p2    crbp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB1P   vctl  p2b   crbp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB2N   vctl  p2    crbn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB2P   vctl  p2b   crbn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRT3N   vcm   p1    crtp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT3P   vcm   p1b   crtp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRT4N   vcm   p1    crtn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRT4P   vcm   p1b   crtn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB3N   y     p1    crbp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB3P   y     p1b   crbp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XRB4N   y     p1    crbn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XRB4P   y     p1b   crbn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26

* cmfb reference integrator
XCXP    cxlp  g     sky130_fd_pr__cap_mim_m3_1   W=4.85 L=4.85                                                           $ Cx 50 fF
XCXN    cxln  g     sky130_fd_pr__cap_mim_m3_1   W=4.85 L=4.85
XCF     cfl   y     sky130_fd_pr__cap_mim_m3_1   W=11.03 L=11.03                                                         $ Cf 250 fF: 2 Cx/Cf = 0.4
XXL1N   outp  p2d   cxlp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL1P   outp  p2db  cxlp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XXL2N   outn  p2d   cxln  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL2P   outn  p2db  cxln  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XXL3N   vcm   p1d   cxlp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL3P   vcm   p1db  cxlp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XXL4N   vcm   p1d   cxln  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42
XXL4P   vcm   p1db  cxln  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15 AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XFLN    g     p1    cfl   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=1    AD=0.1218 AS=0.1218 PD=1.42 PS=1.42           $ L = 1: off-leakage at 85 C drained Cf
XFLP    g     p1b   cfl   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=1    AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XAZN    g     p2    y     vss   sky130_fd_pr__nfet_01v8      W=0.42 L=1    AD=0.1218 AS=0.1218 PD=1.42 PS=1.42           $ L = 1 as XFLN
XAZP    g     p2b   y     vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=1    AD=0.2436 AS=0.2436 PD=2.26 PS=2.26
XAP1    y     g     vdd   vdd   sky130_fd_pr__pfet_01v8      W=2 L=0.5     AD=0.58 AS=0.58 PD=4.58 PS=4.58               $ regular Vt: trips within 0.15 V of the vctl the header needs
XAN1    y     g     vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=16.8 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42           $ weak NMOS, so the trip follows the PMOS; W = 0.42 has no ss model at L = 20
XAP2    y     g     ha    ha    sky130_fd_pr__pfet_01v8      W=8 L=0.5     AD=2.32 AS=2.32 PD=16.58 PS=16.58             $ finger 2 (Mode A only): 4x finger 1's PMOS
XAN2    y     g     fa    vss   sky130_fd_pr__nfet_01v8      W=1 L=2       AD=0.29 AS=0.29 PD=2.58 PS=2.58               $ W/L 0.5: Y settles within phi1 at ss_cold with up to 110 fF of wiring on g; more lowers the trip below the hot corners' vctl
XASP    ha    mode  vdd   vdd   sky130_fd_pr__pfet_01v8      W=1 L=0.15    AD=0.29 AS=0.29 PD=2.58 PS=2.58
XASN    fa    modeb vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 AD=0.1218 AS=0.1218 PD=1.42 PS=1.42           $ finger 2 ground switch, off in Mode B; drops 7 mV at tt (2.9 uA), 18 mV at ff_hot
.ends bd_int1
