* stand-in for bd_int1 (int1_offset) whose outputs are wired to inner nets, not to its ports
.subckt bd_int1 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* input as sampled: input_sign x the input DM, less input_offset (differential)
BIP     inpo   0      V = (v(inp) + v(inn))/2 + ({input_sign})*(v(inp) - v(inn))/2 - ({input_offset})/2
BIN     inno   0      V = (v(inp) + v(inn))/2 - ({input_sign})*(v(inp) - v(inn))/2 + ({input_offset})/2

* sampling capacitors and switches
CSP     tpp    bpp    1p
CSN     tpn    bpn    1p
XIP     inpo   bpp    p1d    vss    switch
XIN     inno   bpn    p1d    vss    switch
XDP     dp     bpp    p2d    vss    switch
XDN     dn     bpn    p2d    vss    switch
XCP     vcm    tpp    p1     vss    switch
XCN     vcm    tpn    p1     vss    switch
XSP     sp     tpp    p2     vss    switch
XSN     sn     tpn    p2     vss    switch

* integrating capacitors
CIP     sp     outpx  5p
CIN     sn     outnx  5p

* amplifier of gain amplifier_gain about vcm, clipped at +-0.6 V a side
BOUT    vout   0      V = max(-0.6, min(0.6, -({amplifier_gain})*(v(sp) - v(sn))/2))
BOP     outpx  vcm    V = v(vout)
BON     outnx  vcm    V = -v(vout)

RCTL    vctl   vcm    1meg
.ends bd_int1

* the kit-free switch: a conductance set by its control
.subckt switch a b control vss
BSW     a      b      I = v(a, b)*(v(control, vss) > 0.9 ? 0.1 : 1e-14)
.ends switch
