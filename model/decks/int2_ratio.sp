int2_ratio: bd_int2 CI2/CS2 from charges, summing nodes held at vcm, p2 closed
.param mode=0 xin=0.5
.param dv = 0.2
.param t1 = 100n
.param t2 = 300n
.options reltol=1e-5 abstol=1e-13 rshunt=1e12

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vcm     vcm    0  {vcm}
Vmode   mode   0  {mode*vdd}

* phi2 held closed, phi1 open
Vp2     p2     0  {vdd}
Vp2d    p2d    0  {vdd}
Vp2b    p2b    0  0
Vp2db   p2db   0  0
Vp1     p1     0  0
Vp1d    p1d    0  0
Vp1b    p1b    0  {vdd}
Vp1db   p1db   0  {vdd}
Vinp    inp    0  {vcm}
Vinn    inn    0  {vcm}

* summing nodes held at vcm: their currents carry the charges
Vsp     sp     0  {vcm}
Vsn     sn     0  {vcm}

* outputs step at t1 (CI2), then the CS2 bottom plates at t2 (CS2)
Vop     outp   0  PWL(0 {vcm} {t1} {vcm} {t1+1n} {vcm+dv})
Von     outn   0  PWL(0 {vcm} {t1} {vcm} {t1+1n} {vcm-dv})
Vdp     dp     0  PWL(0 {vcm} {t2} {vcm} {t2+1n} {vcm+dv})
Vdn     dn     0  PWL(0 {vcm} {t2} {vcm} {t2+1n} {vcm-dv})

Xdut inp inn dp dn outp outn sp sn vctl vcm p1 p1b p1d p1db p2 p2b p2d p2db mode vdd vss bd_int2

.tran 0.1n 400n 0 0.5n
.csparam ta = {t1}
.csparam tb = {t2}
.csparam dv = {dv}

.control
save i(Vsp) i(Vsn)
run

* charge through each held summing node over 100 ns around each step, less the same span before
let w = 100e-9
let a0 = ta - w - 10e-9
let a1 = ta - 10e-9
let a2 = ta + w - 10e-9
let b0 = tb - w - 10e-9
let b1 = tb - 10e-9
let b2 = tb + w - 10e-9
meas tran qip0 integ i(Vsp) from=$&a0 to=$&a1
meas tran qip1 integ i(Vsp) from=$&a1 to=$&a2
meas tran qin0 integ i(Vsn) from=$&a0 to=$&a1
meas tran qin1 integ i(Vsn) from=$&a1 to=$&a2
meas tran qsp0 integ i(Vsp) from=$&b0 to=$&b1
meas tran qsp1 integ i(Vsp) from=$&b1 to=$&b2
meas tran qsn0 integ i(Vsn) from=$&b0 to=$&b1
meas tran qsn1 integ i(Vsn) from=$&b1 to=$&b2
let cip = abs(qip1 - qip0)/dv
let cin = abs(qin1 - qin0)/dv
let csp = abs(qsp1 - qsp0)/dv
let csn = abs(qsn1 - qsn0)/dv
if csp < 0.1e-12 | csn < 0.1e-12 | cip < 0.25e-12 | cin < 0.25e-12
  echo "Error: a charge is far from the capacitors' (CI $&cip $&cin, CS $&csp $&csn F)"
  quit 1
end
let ratio_p = cip/csp
let ratio_n = cin/csn
let err_pct = 100*max(abs(ratio_p/2.5 - 1), abs(ratio_n/2.5 - 1))
let ci_pf = 1e12*(cip + cin)/2
let cs_pf = 1e12*(csp + csn)/2
print err_pct ratio_p ratio_n ci_pf cs_pf
.endc
.end
