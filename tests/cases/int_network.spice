* stand-in for bd_int1 or bd_int2 (int2_loop; int1_loop on a cell without gate nodes): SC integrator on a transconductor with a second pole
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

* transconductor a side: gm after a pole at pole_frequency, into output_resistance and output_cap
EPP     xpp    0      sp   vcm  1
EPN     xpn    0      sn   vcm  1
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
