clk: bd_clkgen non-overlap, bottom-plate delay and supply power, with its loads
* Row: clock non-overlap (own row, architecture.md, Corners, benches and rows).
* How: clk with real edges (1 ns, 0 to vdd; low first, so each cycle is phi2 then phi1) drives
* bd_clkgen; each of the eight phase lines carries 60 fF (both integrators' TG gates plus wiring,
* the modulator's estimate). Four cycles; edges measured in the third, all at vdd/2.
* gap_min_ns  = least non-overlap gap: p1 rise after p2 fall (clk rise), p2 rise after p1 fall
*               (clk fall).
* dly_min_ns, dly_max_ns = least and most of (p1d fall - p1 fall) and (p2d fall - p2 fall).
* skew_max_ns = most |crossing of px - crossing of pxb| (and pxd/pxdb) over the four lines, both
*               edges (the complements should cross together).
* power_uw    = mean VDD power over cycles 2 to 4, the loads' C V^2 f included.
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param cl = 60f
.csparam tper = {tper}
.csparam vddc = {vdd}
.options reltol=1e-5

Vdd     vdd    0  {vdd}
Vss     vss    0  0
Vclk    clk    0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})

Xdut    clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  bd_clkgen
* loads: both integrators' switch gates and wiring, per line
C1      p1     0  {cl}
C1b     p1b    0  {cl}
C1d     p1d    0  {cl}
C1db    p1db   0  {cl}
C2      p2     0  {cl}
C2b     p2b    0  {cl}
C2d     p2d    0  {cl}
C2db    p2db   0  {cl}

.tran {tper/400} {4*tper} 0 {tper/2000}
.save v(clk) v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(Vdd)

.control
run
let vh = vddc/2
* edges at clk's rise (phi2 -> phi1): search from mid phi2 of the third cycle
let ta = 2*tper + tper/4
* edges at clk's fall (phi1 -> phi2): search from mid phi1 of the third cycle
let tb = 2*tper + 3*tper/4
let nbad = 0
* --- clk rise: p2 falls, p2d falls, then p1 rises
meas tran t2f   when v(p2)=$&vh   fall=1 td=$&ta
meas tran t2bf  when v(p2b)=$&vh  rise=1 td=$&ta
meas tran t2df  when v(p2d)=$&vh  fall=1 td=$&ta
meas tran t2dbf when v(p2db)=$&vh rise=1 td=$&ta
meas tran t1r   when v(p1)=$&vh   rise=1 td=$&ta
meas tran t1br  when v(p1b)=$&vh  fall=1 td=$&ta
meas tran t1dr  when v(p1d)=$&vh  rise=1 td=$&ta
meas tran t1dbr when v(p1db)=$&vh fall=1 td=$&ta
* --- clk fall: p1 falls, p1d falls, then p2 rises
meas tran t1f   when v(p1)=$&vh   fall=1 td=$&tb
meas tran t1bf  when v(p1b)=$&vh  rise=1 td=$&tb
meas tran t1df  when v(p1d)=$&vh  fall=1 td=$&tb
meas tran t1dbf when v(p1db)=$&vh rise=1 td=$&tb
meas tran t2r   when v(p2)=$&vh   rise=1 td=$&tb
meas tran t2br  when v(p2b)=$&vh  fall=1 td=$&tb
meas tran t2dr  when v(p2d)=$&vh  rise=1 td=$&tb
meas tran t2dbr when v(p2db)=$&vh fall=1 td=$&tb
* every edge must lie inside its half cycle
let tae = ta + tper/2
let tbe = tb + tper/2
if t2f > tae or t2df > tae or t1r > tae or t1dr > tae or t2bf > tae or t2dbf > tae or t1br > tae or t1dbr > tae
  let nbad = nbad + 1
end
if t1f > tbe or t1df > tbe or t2r > tbe or t2dr > tbe or t1bf > tbe or t1dbf > tbe or t2br > tbe or t2dbr > tbe
  let nbad = nbad + 1
end
let g21 = t1r - t2f
let g12 = t2r - t1f
let d1 = t1df - t1f
let d2 = t2df - t2f
let gap_min_ns = 1e9*min(vecmin(g21), vecmin(g12))
let dly_min_ns = 1e9*min(vecmin(d1), vecmin(d2))
let dly_max_ns = 1e9*max(vecmax(d1), vecmax(d2))
let sk = vector(8)
let sk[0] = abs(t1r - t1br)
let sk[1] = abs(t1f - t1bf)
let sk[2] = abs(t1dr - t1dbr)
let sk[3] = abs(t1df - t1dbf)
let sk[4] = abs(t2r - t2br)
let sk[5] = abs(t2f - t2bf)
let sk[6] = abs(t2dr - t2dbr)
let sk[7] = abs(t2df - t2dbf)
let skew_max_ns = 1e9*vecmax(sk)
let t0 = tper
let t1 = 4*tper
let iavg = 1
meas tran iavg avg i(Vdd) from=$&t0 to=$&t1
if nbad > 0
  echo "Error: a phase edge fell outside its half cycle"
end
if iavg >= 0
  echo "Error: the supply current measure failed or has the wrong sign"
end
let power_uw = -iavg*vddc*1e6
let i_ua = -iavg*1e6
echo "gap_min_ns = $&gap_min_ns"
echo "dly_min_ns = $&dly_min_ns"
echo "dly_max_ns = $&dly_max_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "power_uw = $&power_uw"
echo "i_ua = $&i_ua"
.endc
.end
