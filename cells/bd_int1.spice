* bd_int1: first integrator of botdelta, fully differential SC integrator on a pseudo-differential
* pair of current-starved lvt inverters, with an integrating Johns-Martin SC common-mode feedback.
* Ports: inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss.
*   phi1 (p1, p1d): CS bottom plates sample inp/inn, top plates sit at vcm.
*   phi2 (p2, p2d): CS bottom plates to dp/dn, top plates to sp/sn; each half adds
*   (CS/CI)(in - d) to its output (non-inverting per half). sp/sn and vctl are test ports.
*   mode: 0 = Mode A (2.56 MHz, groups 1 + 2 on), 1 = Mode B (256 kHz, group 1 only).
* Budget (architecture.md): 8 to 20 uA Mode A, 0.8 to 2 uA Mode B at tt.
*   Measured figures: README.md (results table); design failures and their fixes: docs/design-notes.md.
* Sizing (the sizing sweeps of the first cut are not kept; docs/design-notes.md, bd_int1):
*   - The +-0.37 V a side window (R1) needs about 0.4 V of Vds on every inverter device for the
*     gain to hold, so header and footer drop little and the inverter devices run in moderate to
*     strong inversion at long L (L = 8 um: the gain is DIBL-limited at L = 2 um, where the window
*     gain fell to 35 dB at tt in a DC sweep). Mode A total a side: NMOS W/L = 0.625, PMOS 2.5.
*   - Mode B group (group 1) keeps >= 10 um2 of gate area per input device (offset, second review
*     case 2) at 1/7.5 of the Mode A W/L, which needs L = 12 um: NMOS 1/12, PMOS 4/12. Group 2 at
*     L = 8 um makes up the Mode A total, so the current ratio is 7.5:1 at equal current density.
*   - Header and footer (lvt, L = 1) split the headroom by vctl, scaled with their group.
*   - PMOS bulk = its group's header node (own n-well): no body effect on the weak PMOS.
.subckt bd_int1 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* --- sampling capacitors CS1 = 2 x 0.5 pF a side (unit: (15.66 + 0.15)^2 um2 x 2 fF/um2) ---
* name  c0(top)  c1(bottom)  model                        size
XCSP1   tpp      bpp   sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CS1 p unit 1
XCSP2   tpp      bpp   sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CS1 p unit 2
XCSN1   tpn      bpn   sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CS1 n unit 1
XCSN2   tpn      bpn   sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CS1 n unit 2
CWBPP   bpp      vss   100f                                         $ CS bottom plate, 10 %, removed once drawn
CWBPN   bpn      vss   100f                                         $ CS bottom plate, 10 %, removed once drawn

* --- integrating capacitors CI1 = 10 x 0.5 pF a side, top plates toward the summing node ---
XCIP1   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 1
XCIP2   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 2
XCIP3   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 3
XCIP4   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 4
XCIP5   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 5
XCIP6   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 6
XCIP7   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 7
XCIP8   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 8
XCIP9   sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 9
XCIP10  sp  outp  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 p unit 10
XCIN1   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 1
XCIN2   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 2
XCIN3   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 3
XCIN4   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 4
XCIN5   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 5
XCIN6   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 6
XCIN7   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 7
XCIN8   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 8
XCIN9   sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 9
XCIN10  sn  outn  sky130_fd_pr__cap_mim_m3_1  W=15.66 L=15.66  $ CI1 n unit 10
CWOP    outp  vss  530f                                        $ CI bottom plates 10 % + 30 fF wiring, removed once drawn
CWON    outn  vss  530f                                        $ CI bottom plates 10 % + 30 fF wiring, removed once drawn
CWSP    sp    vss  20f                                         $ summing-node wiring, removed once drawn
CWSN    sn    vss  20f                                         $ summing-node wiring, removed once drawn

* --- CS switches: lvt transmission gates (top plates at 0.9 V have little overdrive at 1.7 V, -40 C) ---
* name  d    g     s     b     model                        size
XSIPN   inp  p1d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35  $ phi1 input to bottom plate
XSIPP   inp  p1db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35  $ Ron x 1.1 pF << T/20
XSINN   inn  p1d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35  $ matched to XSIPN (the other half)
XSINP   inn  p1db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35  $ TG partner of XSINN, twice its width for a like on-resistance
XSDPN   dp   p2d   bpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35  $ phi2 DAC level to bottom plate
XSDPP   dp   p2db  bpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35  $ TG partner of XSDPN, twice its width for a like on-resistance
XSDNN   dn   p2d   bpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35  $ matched to XSDPN (the other half)
XSDNP   dn   p2db  bpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35  $ TG partner of XSDNN, twice its width for a like on-resistance
XSCPN   vcm  p1    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ phi1 top plate to vcm
XSCPP   vcm  p1b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.6 PS=16.6  $ TG partner of XSCPN, twice its width for a like on-resistance
XSCNN   vcm  p1    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ matched to XSCPN (the other half)
XSCNP   vcm  p1b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.6 PS=16.6  $ TG partner of XSCNN, twice its width for a like on-resistance
XSSPN   sp   p2    tpp   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ phi2 top plate to summing node
XSSPP   sp   p2b   tpp   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.6 PS=16.6  $ TG partner of XSSPN, twice its width for a like on-resistance
XSSNN   sn   p2    tpn   vss   sky130_fd_pr__nfet_01v8_lvt  W=4 L=0.35 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ matched to XSSPN (the other half)
XSSNP   sn   p2b   tpn   vdd   sky130_fd_pr__pfet_01v8_lvt  W=8 L=0.35 AD=2.32 AS=2.32 PD=16.6 PS=16.6  $ TG partner of XSSNN, twice its width for a like on-resistance

* --- amplifier, group 1 (always on; Mode B alone): >= 10 um2 gate area per input device ---
XP1P    outp  sp    h1    h1    sky130_fd_pr__pfet_01v8_lvt  W=4 L=12    $ W/L 1/3: 4x the NMOS, trips at 0.9 V
XN1P    outp  sp    f1    vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=12    $ 12 um2: offset floor in Mode B
XP1N    outn  sn    h1    h1    sky130_fd_pr__pfet_01v8_lvt  W=4 L=12  $ matched to XP1P (the other half)
XN1N    outn  sn    f1    vss   sky130_fd_pr__nfet_01v8_lvt  W=1 L=12  $ matched to XN1P (the other half)
XH1     h1    vctl  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.67 L=1  $ header, 1/7.5 of the Mode A header
XF1     f1    vctl  vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=1.25 $ footer, 1/7.5 of the Mode A footer
* --- amplifier, group 2 (Mode A only): makes up the Mode A total at the same current density ---
XP2P    o2p   sp    h2    h2    sky130_fd_pr__pfet_01v8_lvt  W=17.3 L=8  $ L = 8: gain holds to 0.4 V of Vds
XN2P    o2p   sp    f2    vss   sky130_fd_pr__nfet_01v8_lvt  W=4.33 L=8  $ Mode A NMOS total W/L 0.625
XP2N    o2n   sn    h2    h2    sky130_fd_pr__pfet_01v8_lvt  W=17.3 L=8  $ matched to XP2P (the other half)
XN2N    o2n   sn    f2    vss   sky130_fd_pr__nfet_01v8_lvt  W=4.33 L=8  $ matched to XN2P (the other half)
* group 2 drains reach the outputs through TGs open in Mode B: with h2/f2 floating, the off
* fingers (gates at 0.9 V) otherwise conduct outp -> h2 or f2 -> outn and load the DM output
XO2PN   o2p   modeb outp  vss   sky130_fd_pr__nfet_01v8      W=2 L=0.15     $ ~2 kOhm in Mode A, 12 mV at 6 uA
XO2PP   o2p   mode  outp  vdd   sky130_fd_pr__pfet_01v8      W=4 L=0.15  $ TG partner of XO2PN, twice its width for a like on-resistance
XO2NN   o2n   modeb outn  vss   sky130_fd_pr__nfet_01v8      W=2 L=0.15  $ matched to XO2PN (the other half)
XO2NP   o2n   mode  outn  vdd   sky130_fd_pr__pfet_01v8      W=4 L=0.15  $ TG partner of XO2NN, twice its width for a like on-resistance
XH2     h2    vh2   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=4.33 L=1  $ header: drops ~0.1 V at tt
XF2     f2    vf2   vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=2.17 L=1  $ footer: drops ~0.15 V at tt
CWH1    h1    vss   5f                                                   $ wiring, removed once drawn
CWF1    f1    vss   5f  $ wiring, removed once drawn
CWH2    h2    vss   10f  $ wiring, removed once drawn
CWF2    f2    vss   10f  $ wiring, removed once drawn
* --- mode switches: group 2's header gate to vdd and footer gate to vss in Mode B ---
XMIN    modeb mode  vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ internal inverter of mode
XMIP    modeb mode  vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ internal inverter of mode, PMOS at twice the NMOS width
XGHN    vctl  modeb vh2   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ Mode A: vh2 = vctl
XGHP    vctl  mode  vh2   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XGHN, twice its width for a like on-resistance
XGHU    vh2   modeb vdd   vdd   sky130_fd_pr__pfet_01v8      W=0.42 L=0.15  $ Mode B: header 2 off
XGFN    vctl  modeb vf2   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ Mode A: vf2 = vctl
XGFP    vctl  mode  vf2   vdd   sky130_fd_pr__pfet_01v8      W=0.84 L=0.15  $ TG partner of XGFN, twice its width for a like on-resistance
XGFD    vf2   mode  vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ Mode B: footer 2 off

* --- CMFB: coupling caps Cc (100 fF each), permanent, fast action on vctl ---
XCCP    outp  vctl  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92  $ Cc 100 fF
XCCN    outn  vctl  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92  $ Cc 100 fF
* --- CMFB: refresh caps Cr (100 fF each): phi2 across out and vctl; phi1 vcm and Y ---
XCRP    crtp  crbp  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92  $ Cr 100 fF
XCRN    crtn  crbn  sky130_fd_pr__cap_mim_m3_1  W=6.92 L=6.92  $ Cr 100 fF
CWCRP   crbp  vss   10f                                       $ bottom plate 10 %, removed once drawn
CWCRN   crbn  vss   10f  $ wiring, removed once drawn
XRT1N   outp  p2    crtp  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi2: Cr top to outp
XRT1P   outp  p2b   crtp  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRT1N, twice its width for a like on-resistance
XRT2N   outn  p2    crtn  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ matched to XRT1N (the other half)
XRT2P   outn  p2b   crtn  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRT2N, twice its width for a like on-resistance
XRB1N   vctl  p2    crbp  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi2: Cr bottom to vctl
XRB1P   vctl  p2b   crbp  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRB1N, twice its width for a like on-resistance
XRB2N   vctl  p2    crbn  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ matched to XRB1N (the other half)
XRB2P   vctl  p2b   crbn  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRB2N, twice its width for a like on-resistance
XRT3N   vcm   p1    crtp  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi1: Cr top to vcm
XRT3P   vcm   p1b   crtp  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRT3N, twice its width for a like on-resistance
XRT4N   vcm   p1    crtn  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ matched to XRT3N (the other half)
XRT4P   vcm   p1b   crtn  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRT4N, twice its width for a like on-resistance
XRB3N   y     p1    crbp  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi1: Cr bottom to Y
XRB3P   y     p1b   crbp  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRB3N, twice its width for a like on-resistance
XRB4N   y     p1    crbn  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ matched to XRB3N (the other half)
XRB4P   y     p1b   crbn  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XRB4N, twice its width for a like on-resistance
* --- CMFB: auto-zeroed SC integrator making Y; per cycle Y' = Y + (2 Cx/Cf)(vout,cm - vcm) ---
XCXP    cxlp  g     sky130_fd_pr__cap_mim_m3_1  W=4.85 L=4.85    $ Cx 50 fF
XCXN    cxln  g     sky130_fd_pr__cap_mim_m3_1  W=4.85 L=4.85    $ Cx 50 fF
XCF     cfl   y     sky130_fd_pr__cap_mim_m3_1  W=11.03 L=11.03  $ Cf 250 fF: 2 Cx/Cf = 0.4
CWCX    g     vss   5f                                           $ wiring, removed once drawn
CWCF    cfl   vss   25f                                          $ Cf bottom plate 10 %, removed once drawn
XXL1N   outp  p2d   cxlp  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi2: Cx left to outp
XXL1P   outp  p2db  cxlp  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XXL1N, twice its width for a like on-resistance
XXL2N   outn  p2d   cxln  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ matched to XXL1N (the other half)
XXL2P   outn  p2db  cxln  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XXL2N, twice its width for a like on-resistance
XXL3N   vcm   p1d   cxlp  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi1: Cx left to vcm
XXL3P   vcm   p1db  cxlp  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XXL3N, twice its width for a like on-resistance
XXL4N   vcm   p1d   cxln  vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ matched to XXL3N (the other half)
XXL4P   vcm   p1db  cxln  vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XXL4N, twice its width for a like on-resistance
XFLN    g     p1    cfl   vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi1: Cf left to g (floats in phi2)
XFLP    g     p1b   cfl   vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XFLN, twice its width for a like on-resistance
XAZN    g     p2    y     vss   sky130_fd_pr__nfet_01v8  W=0.42 L=0.15  $ phi2: auto-zero g to y (opens on p2)
XAZP    g     p2b   y     vdd   sky130_fd_pr__pfet_01v8  W=0.84 L=0.15  $ TG partner of XAZN, twice its width for a like on-resistance
XAP1    y     g     vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  W=0.5 L=20   $ aux inverter finger 1 (always on): ~0.15 uA,
XAN1    y     g     vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=20  $ settles Y into 2 Cr in Mode B's 1.9 us phi1
XAP2    y     g     ha    ha    sky130_fd_pr__pfet_01v8_lvt  W=1 L=6      $ finger 2 (Mode A only): ~1 uA, so Y settles
XAN2    y     g     fa    vss   sky130_fd_pr__nfet_01v8_lvt  W=0.42 L=6   $ in Mode A's 190 ns phi1 (13 mV CM error without)
XASP    ha    mode  vdd   vdd   sky130_fd_pr__pfet_01v8      W=1 L=0.15   $ finger 2 supply switch, off in Mode B
XASN    fa    modeb vss   vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15  $ finger 2 ground switch, off in Mode B; carries about 1 uA, minimum size
.ends bd_int1
