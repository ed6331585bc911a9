* stand-in for bd_int1 (int1_start): outputs and PMOS gate levels that settle on known exponentials
.subckt bd_int1 inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss

* output CM error: 30 mV at cycle cm_time, falling to cm_offset with time constant cm_tau (cycles)
BCM     cme    0      V = ({cm_offset}) + ({0.03 - cm_offset})*min(10, exp(-(time/({period}) - ({cm_time}))/({cm_tau})))

* output DM: dm_offset, and from the kick (cycle 16) on a step dm_sign x 1 mV at cycle dm_time that
* decays with dm_tau (cycles), at most 0.1 V
BDM     dme    0      V = ({dm_offset}) + (time > 16*({period}) ? ({dm_sign})*min(0.1, 0.001*exp(-(time/({period}) - ({dm_time}))/({dm_tau}))) : 0)

BOP     outp   0      V = v(vcm) + v(cme) + v(dme)/2
BON     outn   0      V = v(vcm) + v(cme) - v(dme)/2

* gate levels above the summing nodes, p (n): level_start_p (_n) until cycle 1, then level_p (_n)
* with 1 mV more at cycle level_time_p (_n), decaying with level_tau (cycles), at most 0.1 V more
BGP     gpp    0      V = v(sp) + (time < ({period}) ? ({level_start_p}) : ({level_p}) + min(0.1, 0.001*exp(-(time/({period}) - ({level_time_p}))/({level_tau}))))
BGN     gpn    0      V = v(sn) + (time < ({period}) ? ({level_start_n}) : ({level_n}) + min(0.1, 0.001*exp(-(time/({period}) - ({level_time_n}))/({level_tau}))))

* inputs, summing nodes and vctl, which these decks do not drive
RIP     inp    vcm    1meg
RIN     inn    vcm    1meg
RSP     sp     vcm    1meg
RSN     sn     vcm    1meg
RCTL    vctl   vcm    1meg

* nodes of the cell that the decks set in .ic
RG      g      vcm    1meg
RY      y      vcm    1meg
RCFL    cfl    vcm    1meg
.ends bd_int1
