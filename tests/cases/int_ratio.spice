* stand-in for bd_int1 or bd_int2 (int1_ratio, int2_ratio): capacitors and switches a half, each of
* its own size; crossed_integrating puts each CI on the other half's output, crossed_sampling takes
* each CS bottom plate from the other half's DAC level
.subckt bd_int1 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* DAC levels and outputs as each half sees them
BDP     dps    0      V = ({crossed_sampling}) ? v(dn) : v(dp)
BDN     dns    0      V = ({crossed_sampling}) ? v(dp) : v(dn)
BOP     ops    0      V = ({crossed_integrating}) ? v(outn) : v(outp)
BON     ons    0      V = ({crossed_integrating}) ? v(outp) : v(outn)

* sampling capacitors and switches
CSP     tpp    bpp    {sampling_cap_p}
CSN     tpn    bpn    {sampling_cap_n}
XIP     inp    bpp    p1d    vss    switch
XIN     inn    bpn    p1d    vss    switch
XDP     dps    bpp    p2d    vss    switch
XDN     dns    bpn    p2d    vss    switch
XCP     vcm    tpp    p1     vss    switch
XCN     vcm    tpn    p1     vss    switch
XSP     sp     tpp    p2     vss    switch
XSN     sn     tpn    p2     vss    switch

* integrating capacitors
CIP     sp     ops    {integrating_cap_p}
CIN     sn     ons    {integrating_cap_n}

* output current balanced at vctl = 0.7 V, which int1_ratio finds before its steps
BBLP    vcm    outp   I = 1e-9*(v(vctl) - 0.7)
BBLN    vcm    outn   I = 1e-9*(v(vctl) - 0.7)

* loads that the decks only hold
ROP     outp   vcm    1meg
RON     outn   vcm    1meg
RCTL    vctl   vcm    1meg
.ends bd_int1

* the kit-free switch: a conductance set by its control
.subckt switch a b control vss
BSW     a      b      I = v(a, b)*(v(control, vss) > 0.9 ? 0.1 : 1e-14)
.ends switch
