* stand-in for bd_int1 or bd_int2 (int1_step, int2_step): SC integrator on an ideal differential amplifier
.subckt bd_int1 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* sampling capacitors and switches
CSP     tpp    bpp    {sampling_cap}
CSN     tpn    bpn    {sampling_cap}
XIP     inp    bpp    p1d    vss    switch
XIN     inn    bpn    p1d    vss    switch
XDP     dp     bpp    p2d    vss    switch
XDN     dn     bpn    p2d    vss    switch
XCP     vcm    tpp    p1     vss    switch
XCN     vcm    tpn    p1     vss    switch
XSP     sp     tpp    p2     vss    switch
XSN     sn     tpn    p2     vss    switch

* integrating capacitors
CIP     sp     outp   {integrating_cap}
CIN     sn     outn   {integrating_cap}

* amplifier: gain amplifier_gain about the balanced output, amplifier_gain_high above +amplifier_knee
* a side and amplifier_gain_low below -amplifier_knee, clipped at +output_limit; the output CM sits
* output_cm_error + output_cm_slope x vout above vcm
BSUM    vin    0      V = (v(sp) - v(sn))/2
BLIN    vlin   0      V = -({amplifier_gain})*v(vin) + ({amplifier_gain - amplifier_gain_high})*min(0, v(vin) + ({amplifier_knee/amplifier_gain}))
+                         + ({amplifier_gain - amplifier_gain_low})*max(0, v(vin) - ({amplifier_knee/amplifier_gain}))
BOUT    vout   0      V = min(({output_limit}), v(vlin))
BOP     outp   vcm    V = ({output_cm_error}) + ({output_cm_slope})*v(vout) + v(vout)
BON     outn   vcm    V = ({output_cm_error}) + ({output_cm_slope})*v(vout) - v(vout)

* supply current and a vctl that the decks only read
RDD     vdd    vss    {vdd/supply_current}
RCTL    vctl   vcm    1meg

* nodes of the cell that the decks set in .ic
RG      g      vcm    1meg
RY      y      vcm    1meg
RCFL    cfl    vcm    1meg

.ends bd_int1

* the kit-free switch: a conductance set by its control (ngspice's own switch reads as open in .ac)
.subckt switch a b control vss
BSW     a      b      I = v(a, b)*(v(control, vss) > 0.9 ? 0.1 : 1e-14)
.ends switch
