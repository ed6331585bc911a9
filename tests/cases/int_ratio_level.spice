* stand-in for bd_int1 (int1_ratio, the model's int1_battery): capacitors and switches a half, each of
* its own size, and PMOS gate nodes; crossed_integrating puts each CI on the other half's output,
* crossed_sampling takes each CS bottom plate from the other half's DAC level, crossed_gate puts each
* gate's drain capacitance on the other half's output and crossed_level each level shift on the other
* half's gate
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

* gate nodes: level_cap_p/n from the summing node, gate_cap to vdd, gate_drain_cap to the output; a
* battery of battery_cap_p/n between vctl and vcm in phi1, across the level shift in phi2
CLSP    sp     gpp    {level_cap_p*(1 - crossed_level)}
CLSN    sn     gpn    {level_cap_n*(1 - crossed_level)}
CLXP    sp     gpn    {level_cap_p*crossed_level}
CLXN    sn     gpp    {level_cap_n*crossed_level}
CGP     gpp    vdd    {gate_cap}
CGN     gpn    vdd    {gate_cap}
CGDP    gpp    outp   {gate_drain_cap*(1 - crossed_gate)}
CGDN    gpn    outn   {gate_drain_cap*(1 - crossed_gate)}
CGXP    gpp    outn   {gate_drain_cap*crossed_gate}
CGXN    gpn    outp   {gate_drain_cap*crossed_gate}
CBP     cbtp   cbbp   {battery_cap_p}
CBN     cbtn   cbbn   {battery_cap_n}
XB1P    vctl   cbtp   p1     vss    switch
XB2P    vcm    cbbp   p1     vss    switch
XB3P    gpp    cbtp   p2     vss    switch
XB4P    sp     cbbp   p2     vss    switch
XB1N    vctl   cbtn   p1     vss    switch
XB2N    vcm    cbbn   p1     vss    switch
XB3N    gpn    cbtn   p2     vss    switch
XB4N    sn     cbbn   p2     vss    switch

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
