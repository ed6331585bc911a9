* stand-in for bd_int1 (int1_loop, the model's noise run): SC integrator on a transconductor with a second pole, its input taken partly from level-shifted gate nodes gpp and gpn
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

* gate nodes: level_cap from the summing node; a battery of battery_cap charged to level_volts in phi1
* and put across it in phi2, so that the held phi2 leaves gp no DC path but a leak of 1e15 Ohm to
* vss; gate_current flows from the summing node into gp (a battery switch's leakage)
CLSP    sp     gpp    {level_cap}
CLSN    sn     gpn    {level_cap}
BLV     lv     0      V = v(vcm) + ({level_volts})
CBP     cbtp   cbbp   {battery_cap}
CBN     cbtn   cbbn   {battery_cap}
XB1P    lv     cbtp   p1     vss    switch
XB2P    vcm    cbbp   p1     vss    switch
XB3P    gpp    cbtp   p2     vss    switch
XB4P    sp     cbbp   p2     vss    switch
XB1N    lv     cbtn   p1     vss    switch
XB2N    vcm    cbbn   p1     vss    switch
XB3N    gpn    cbtn   p2     vss    switch
XB4N    sn     cbbn   p2     vss    switch
RLKP    gpp    vss    1e15
RLKN    gpn    vss    1e15
IGP     sp     gpp    {gate_current}
IGN     sn     gpn    {gate_current}

* transconductor a side: (1 - gate_share) of the summing node and gate_share of the gate less its
* level, gm after a pole at pole_frequency, into output_resistance and output_cap
BPP     xpp    0      V = (1 - ({gate_share}))*(v(sp) - v(vcm)) + ({gate_share})*(v(gpp) - ({level_volts}) - v(vcm))
BPN     xpn    0      V = (1 - ({gate_share}))*(v(sn) - v(vcm)) + ({gate_share})*(v(gpn) - ({level_volts}) - v(vcm))
RPP     xpp    xfp    1k
RPN     xpn    xfn    1k
CPP     xfp    0      {1/(6.283185307179586*pole_frequency*1000)}
CPN     xfn    0      {1/(6.283185307179586*pole_frequency*1000)}
GOP     outp   vcm    xfp  0    {amplifier_gm}
GON     outn   vcm    xfn  0    {amplifier_gm}
ROP     outp   vcm    {output_resistance}
RON     outn   vcm    {output_resistance}
COP     outp   vcm    {output_cap}
CON     outn   vcm    {output_cap}

* leakage into the summing nodes (0 but in the drift case)
ILP     vcm    sp     {summing_current}
ILN     vcm    sn     {summing_current}

* a vctl that the decks only read and hold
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
