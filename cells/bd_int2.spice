* bd_int2: second integrator of botdelta, fully differential SC integrator on a pseudo-differential
* pair of current-starved lvt inverters, with an integrating Johns-Martin SC common-mode feedback.
* Ports: inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss.
*   phi1 (p1, p1d): CS bottom plates sample inp/inn (x1 from bd_int1), top plates sit at vcm.
*   phi2 (p2, p2d): CS bottom plates to dp/dn, top plates to sp/sn; each half adds
*   (CS/CI)(in - d) = 0.4 (in - d) to its output. sp/sn and vctl are test ports.
*   mode: 0 = Mode A (2.56 MHz, groups 1 + 2 on), 1 = Mode B (256 kHz, group 1 only).
* Budget (architecture.md): <= 4 uA Mode A, <= 0.4 uA Mode B at tt. Load: the comparator (few fF).
* Measured figures: README.md (results table); design failures and their fixes: docs/design-notes.md.
* Sizing:
*   - Amplifier unit (group 1) a side: lvt NMOS 0.42/3, lvt PMOS 0.8/3 (PMOS about twice the NMOS
*     so that it still trips at 0.9 V at sf_cold and ss_cold, 1.7 V, with the header fully on);
*     L = 3 um for >= 40 dB at every corner (L = 2 gave 39 to 41 dB in DC sweeps).
*   - Header and footer are regular-Vt devices at low overdrive (vctl near 0.7 V at tt): they
*     starve the inverters to ~0.14 uA a side in the unit at tt with small gate area on vctl.
*   - Group 2 is the unit scaled by 9 in W at the same L: same current density, so the output
*     window and gain hold in both modes; Mode A / Mode B current is about 10.
*   - Offset is not a locked row for bd_int2 (int1's gain divides it): no gate-area floor.
.subckt bd_int2 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* --- sampling capacitors CS2 = 2 x 0.1 pF a side (unit: (6.92 + 0.15)^2 um2 x 2 fF/um2) ---
* name  c0(top)  c1(bottom)  model                        size
XCSP1   tpp  bpp   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CS2 p unit 1
XCSP2   tpp  bpp   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CS2 p unit 2
XCSN1   tpn  bpn   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CS2 n unit 1
XCSN2   tpn  bpn   sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CS2 n unit 2
CWBPP   bpp  vss   20f                                         $ CS bottom plate 10 %, removed once drawn
CWBPN   bpn  vss   20f                                         $ CS bottom plate 10 %, removed once drawn

* --- integrating capacitors CI2 = 5 x 0.1 pF a side, top plates toward the summing node ---
XCIP1   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 p unit 1
XCIP2   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 p unit 2
XCIP3   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 p unit 3
XCIP4   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 p unit 4
XCIP5   sp   outp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 p unit 5
XCIN1   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 n unit 1
XCIN2   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 n unit 2
XCIN3   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 n unit 3
XCIN4   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 n unit 4
XCIN5   sn   outn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ CI2 n unit 5
CWOP    outp vss   80f                                         $ CI bottom plates 10 % + 30 fF wiring, removed once drawn
CWON    outn vss   80f                                         $ CI bottom plates 10 % + 30 fF wiring, removed once drawn
CWSP    sp   vss   20f                                         $ summing-node wiring, removed once drawn
CWSN    sn   vss   20f                                         $ summing-node wiring, removed once drawn

* --- CS switches: lvt transmission gates (top plates at 0.9 V have little overdrive at 1.7 V, -40 C);
*     Ron x 0.22 pF stays far under T/20 = 9.8 ns (Mode A) ---
* name  d    g     s     b     model                        size
XSIPN   inp  p1d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35  $ phi1 input to bottom plate
XSIPP   inp  p1db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35  $ TG partner of XSIPN, twice its width for a like on-resistance
XSINN   inn  p1d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35  $ matched to XSIPN (the other half)
XSINP   inn  p1db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35  $ TG partner of XSINN, twice its width for a like on-resistance
XSDPN   dp   p2d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35  $ phi2 DAC level to bottom plate
XSDPP   dp   p2db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35  $ TG partner of XSDPN, twice its width for a like on-resistance
XSDNN   dn   p2d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35  $ matched to XSDPN (the other half)
XSDNP   dn   p2db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35  $ TG partner of XSDNN, twice its width for a like on-resistance
XSCPN   vcm  p1    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.2 PS=2.2  $ phi1 top plate to vcm
XSCPP   vcm  p1b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.49 AS=0.49 PD=3.9 PS=3.9  $ TG partner of XSCPN, twice its width for a like on-resistance
XSCNN   vcm  p1    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.2 PS=2.2  $ matched to XSCPN (the other half)
XSCNP   vcm  p1b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.49 AS=0.49 PD=3.9 PS=3.9  $ TG partner of XSCNN, twice its width for a like on-resistance
XSSPN   sp   p2    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.2 PS=2.2  $ phi2 top plate to summing node
XSSPP   sp   p2b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.49 AS=0.49 PD=3.9 PS=3.9  $ TG partner of XSSPN, twice its width for a like on-resistance
XSSNN   sn   p2    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.84 L=0.35 AD=0.24 AS=0.24 PD=2.2 PS=2.2  $ matched to XSSPN (the other half)
XSSNP   sn   p2b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=1.68 L=0.35 AD=0.49 AS=0.49 PD=3.9 PS=3.9  $ TG partner of XSSNN, twice its width for a like on-resistance

* --- amplifier, group 1 (always on; Mode B alone) ---
XP1P    outp sp    h1    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.8  L=3     $ ~2x NMOS: trips at 0.9 V at sf_cold, 1.7 V
XN1P    outp sp    f1    vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=3     $ L = 3: >= 40 dB at every corner
XP1N    outn sn    h1    vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.8  L=3  $ matched to XP1P (the other half)
XN1N    outn sn    f1    vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=3  $ matched to XN1P (the other half)
XH1     h1   vctl  vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42 L=2     $ header: regular Vt, low overdrive, starves
XF1     f1   vctl  vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=3     $ footer: sets ~0.3 uA in Mode B at tt
* --- amplifier, group 2 (Mode A only): the unit x 9 in W at the same L (same current density) ---
XP2P    o2p  sp    h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=7.2  L=3  $ group 2 PMOS: XP1P x 9 in W at L = 3 (same current density)
XN2P    o2p  sp    f2    vss   sky130_fd_pr__nfet_01v8_lvt  W=3.78 L=3  $ group 2 NMOS: XN1P x 9 in W at L = 3 (same current density)
XP2N    o2n  sn    h2    vdd   sky130_fd_pr__pfet_01v8_lvt  W=7.2  L=3  $ matched to XP2P (the other half)
XN2N    o2n  sn    f2    vss   sky130_fd_pr__nfet_01v8_lvt  W=3.78 L=3  $ matched to XN2P (the other half)
XH2     h2   vh2   vdd   vdd   sky130_fd_pr__pfet_01v8      W=3.78 L=2  $ group 2 header: XH1 x 9 in W (regular Vt, low overdrive)
XF2     f2   vf2   vss   vss   sky130_fd_pr__nfet_01v8      W=3.78 L=3  $ group 2 footer: XF1 x 9 in W
* group 2 drains reach the outputs through TGs open in Mode B: with h2/f2 floating, the off
* fingers (gates at 0.9 V) would otherwise conduct outp -> h2 or f2 -> outn and load the output
XO2PN   o2p  modeb outp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ < 20 kOhm in Mode A: < 30 mV at 1.5 uA
XO2PP   o2p  mode  outp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XO2PN, twice its width for a like on-resistance
XO2NN   o2n  modeb outn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ matched to XO2PN (the other half)
XO2NP   o2n  mode  outn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XO2NN, twice its width for a like on-resistance
CWH1    h1   vss   2f                                                      $ wiring, removed once drawn
CWF1    f1   vss   2f  $ wiring, removed once drawn
CWH2    h2   vss   5f  $ wiring, removed once drawn
CWF2    f2   vss   5f  $ wiring, removed once drawn
* --- mode switches: group 2's header gate to vdd and footer gate to vss in Mode B ---
XMIN    modeb mode  vss   vss  sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ internal inverter of mode
XMIP    modeb mode  vdd   vdd  sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ internal inverter of mode, PMOS at twice the NMOS width
XGHN    vctl modeb vh2   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ Mode A: vh2 = vctl
XGHP    vctl mode  vh2   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XGHN, twice its width for a like on-resistance
XGHU    vh2  modeb vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42 L=0.15  $ Mode B: header 2 off
XGFN    vctl modeb vf2   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ Mode A: vf2 = vctl
XGFP    vctl mode  vf2   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XGFN, twice its width for a like on-resistance
XGFD    vf2  mode  vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ Mode B: footer 2 off

* --- CMFB: coupling caps Cc, permanent, fast action on vctl ---
XCCP    vctl outp  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39   $ Cc 25 fF, bottom plate on the output
XCCN    vctl outn  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39   $ Cc 25 fF
* --- CMFB: refresh caps Cr: phi2 across out (top) and vctl (bottom); phi1 vcm (top) and Y (bottom) ---
XCRP    crtp crbp  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39   $ Cr 25 fF
XCRN    crtn crbn  sky130_fd_pr__cap_mim_m3_1  W=3.39 L=3.39   $ Cr 25 fF
CWCRP   crbp vss   3f                                          $ bottom plate 10 %, removed once drawn
CWCRN   crbn vss   3f  $ wiring, removed once drawn
XRT1N   outp p2    crtp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi2: Cr top to outp
XRT1P   outp p2b   crtp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRT1N, twice its width for a like on-resistance
XRT2N   outn p2    crtn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ matched to XRT1N (the other half)
XRT2P   outn p2b   crtn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRT2N, twice its width for a like on-resistance
XRB1N   vctl p2    crbp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi2: Cr bottom to vctl
XRB1P   vctl p2b   crbp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRB1N, twice its width for a like on-resistance
XRB2N   vctl p2    crbn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ matched to XRB1N (the other half)
XRB2P   vctl p2b   crbn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRB2N, twice its width for a like on-resistance
XRT3N   vcm  p1    crtp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi1: Cr top to vcm
XRT3P   vcm  p1b   crtp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRT3N, twice its width for a like on-resistance
XRT4N   vcm  p1    crtn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ matched to XRT3N (the other half)
XRT4P   vcm  p1b   crtn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRT4N, twice its width for a like on-resistance
XRB3N   y    p1    crbp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi1: Cr bottom to Y
XRB3P   y    p1b   crbp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRB3N, twice its width for a like on-resistance
XRB4N   y    p1    crbn  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ matched to XRB3N (the other half)
XRB4P   y    p1b   crbn  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XRB4N, twice its width for a like on-resistance
* --- CMFB: auto-zeroed SC integrator making Y; per cycle Y' = Y + (2 Cx/Cf)(vout,cm - vcm) ---
XCXP    g    cxlp  sky130_fd_pr__cap_mim_m3_1  W=2.59 L=2.59   $ Cx 15 fF, bottom plate on the switched side
XCXN    g    cxln  sky130_fd_pr__cap_mim_m3_1  W=2.59 L=2.59   $ Cx 15 fF
XCF     cfl  y     sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92   $ Cf 100 fF: 2 Cx/Cf = 0.3
CWCX    g    vss   5f                                          $ wiring, removed once drawn
CWCF    y    vss   10f                                         $ Cf bottom plate 10 %, removed once drawn
XXL1N   outp p2d   cxlp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi2: Cx left to outp
XXL1P   outp p2db  cxlp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XXL1N, twice its width for a like on-resistance
XXL2N   outn p2d   cxln  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ matched to XXL1N (the other half)
XXL2P   outn p2db  cxln  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XXL2N, twice its width for a like on-resistance
XXL3N   vcm  p1d   cxlp  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi1: Cx left to vcm
XXL3P   vcm  p1db  cxlp  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XXL3N, twice its width for a like on-resistance
XXL4N   vcm  p1d   cxln  vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ matched to XXL3N (the other half)
XXL4P   vcm  p1db  cxln  vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XXL4N, twice its width for a like on-resistance
XFLN    g    p1    cfl   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi1: Cf left to g (floats in phi2)
XFLP    g    p1b   cfl   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XFLN, twice its width for a like on-resistance
XAZN    g    p2    y     vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ phi2: auto-zero g to y (opens on p2)
XAZP    g    p2b   y     vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XAZN, twice its width for a like on-resistance
* aux inverter: ~0.1 uA at tt within the Mode B budget; regular PMOS + lvt NMOS keep it small at
* long L (an lvt/lvt pair at L = 20 drew 0.19 uA); its trip point drops out (auto-zero)
XAP     y    g     vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42 L=12  $ aux inverter PMOS: regular Vt at L = 12 keeps it near 0.1 uA
XAN     y    g     vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=16  $ aux inverter NMOS: lvt at L = 16, sized with XAP to trip near mid-supply
.ends bd_int2
