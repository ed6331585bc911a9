* stand-in for bd_int1 and bd_int2 (int1_settle): an ideal SC integrator whose output DM follows with
* one time constant while it rises and another while it falls
.subckt bd_int1 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* input as sampled: input_sign x the input DM about the input CM
BIP     inps   0      V = (v(inp) + v(inn))/2 + ({input_sign})*(v(inp) - v(inn))/2
BIN     inns   0      V = (v(inp) + v(inn))/2 - ({input_sign})*(v(inp) - v(inn))/2

* sampling capacitors and switches
CSP     tpp    bpp    {sampling_cap}
CSN     tpn    bpn    {sampling_cap}
XIP     inps   bpp    p1d    vss    switch
XIN     inns   bpn    p1d    vss    switch
XDP     dp     bpp    p2d    vss    switch
XDN     dn     bpn    p2d    vss    switch
XCP     vcm    tpp    p1     vss    switch
XCN     vcm    tpn    p1     vss    switch
XSP     vgp    tpp    p2     vss    switch
XSN     vgn    tpn    p2     vss    switch

* ideal integrator: the top plates work into virtual grounds held at vcm, and transfer x their
* charge leaves the integrating capacitors
VGP     vgp    vcm    0
VGN     vgn    vcm    0
FIP     oip    vcm    VGP    {transfer}
FIN     oin    vcm    VGN    {transfer}
CIP     oip    vcm    5p
CIN     oin    vcm    5p

* output DM: first order towards oip - oin, tau_rise while below it, tau_fall while above
BDM     0      dm     I = 1e-9*(v(oip, oin) - v(dm))/(v(oip, oin) > v(dm) ? ({tau_rise}) : ({tau_fall}))
CDM     dm     0      1n
BOP     outp   vcm    V = v(dm)/2
BON     outn   vcm    V = -v(dm)/2

RSP     sp     vcm    1meg
RSN     sn     vcm    1meg
RCTL    vctl   vcm    1meg
.ends bd_int1

* the second integrator as a load that takes nothing
.subckt bd_int2 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss
ROP     outp   vcm    1meg
RON     outn   vcm    1meg
RSP     sp     vcm    1meg
RSN     sn     vcm    1meg
RCTL    vctl   vcm    1meg
.ends bd_int2

* the kit-free switch: a conductance set by its control
.subckt switch a b control vss
BSW     a      b      I = v(a, b)*(v(control, vss) > 0.9 ? 0.1 : 1e-14)
.ends switch
