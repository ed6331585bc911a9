clk: bd_clkgen non-overlap and bottom-plate delay on every phase line and its complement
.param mode=0 xin=0.5
.param tper = {mode == 0 ? 390.625n : 3.90625u}
.param cl = 60f
.csparam tper = {tper}
.csparam vddc = {vdd}
.options reltol=1e-5

Vdd     vdd    0  {vdd}
Vss     vss    0  0

* clock through its source impedance
Vclk    ck0    0  PULSE(0 {vdd} {tper/2} 1n 1n {tper/2 - 1n} {tper})
Rclk    ck0    clk  1k

Xdut    clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss  bd_clkgen

* switch gates and wiring of both integrators
C1      p1     0  {cl}
C1b     p1b    0  {cl}
C1d     p1d    0  {cl}
C1db    p1db   0  {cl}
C2      p2     0  {cl}
C2b     p2b    0  {cl}
C2d     p2d    0  {cl}
C2db    p2db   0  {cl}

.tran {tper/400} {4*tper} 0 {tper/2000}
.save v(p1) v(p1b) v(p1d) v(p1db) v(p2) v(p2b) v(p2d) v(p2db) i(Vdd)

.control
run
let vh = vddc/2
let ta = 2*tper + tper/4
let tb = 2*tper + 3*tper/4

* every crossing preset, so that a line that never crosses fails below
set crossings = ( t2f t2bf t2df t2dbf t1r t1br t1dr t1dbr t1f t1bf t1df t1dbf t2r t2br t2dr t2dbr )
foreach name $crossings
  let $name = -1
end

* clk rise: phase 2 lines close, then phase 1 lines open
meas tran t2f   when v(p2)=$&vh   fall=1 td=$&ta
meas tran t2bf  when v(p2b)=$&vh  rise=1 td=$&ta
meas tran t2df  when v(p2d)=$&vh  fall=1 td=$&ta
meas tran t2dbf when v(p2db)=$&vh rise=1 td=$&ta
meas tran t1r   when v(p1)=$&vh   rise=1 td=$&ta
meas tran t1br  when v(p1b)=$&vh  fall=1 td=$&ta
meas tran t1dr  when v(p1d)=$&vh  rise=1 td=$&ta
meas tran t1dbr when v(p1db)=$&vh fall=1 td=$&ta

* clk fall: phase 1 lines close, then phase 2 lines open
meas tran t1f   when v(p1)=$&vh   fall=1 td=$&tb
meas tran t1bf  when v(p1b)=$&vh  rise=1 td=$&tb
meas tran t1df  when v(p1d)=$&vh  fall=1 td=$&tb
meas tran t1dbf when v(p1db)=$&vh rise=1 td=$&tb
meas tran t2r   when v(p2)=$&vh   rise=1 td=$&tb
meas tran t2br  when v(p2b)=$&vh  fall=1 td=$&tb
meas tran t2dr  when v(p2d)=$&vh  rise=1 td=$&tb
meas tran t2dbr when v(p2db)=$&vh fall=1 td=$&tb

foreach name $crossings
  if $name < 0
    echo "Error: crossing $name not measured"
    quit 1
  end
end

* every edge inside its half cycle
let tae = ta + tper/2
let tbe = tb + tper/2
let late = max(max(max(t2f, t2bf), max(t2df, t2dbf)), max(max(t1r, t1br), max(t1dr, t1dbr)))
if late > tae
  echo "Error: a phase edge after clk's rise fell outside its half cycle"
  quit 1
end
let late = max(max(max(t1f, t1bf), max(t1df, t1dbf)), max(max(t2r, t2br), max(t2dr, t2dbr)))
if late > tbe
  echo "Error: a phase edge after clk's fall fell outside its half cycle"
  quit 1
end

* gap: first line of the opening phase on, after the last line of the closing phase off
let off2 = max(max(t2f, t2bf), max(t2df, t2dbf))
let on1 = min(min(t1r, t1br), min(t1dr, t1dbr))
let off1 = max(max(t1f, t1bf), max(t1df, t1dbf))
let on2 = min(min(t2r, t2br), min(t2dr, t2dbr))
let gap_min_ns = 1e9*min(on1 - off2, on2 - off1)

* bottom-plate delay on both complements of both phases
let dl = vector(4)
let dl[0] = t1df - t1f
let dl[1] = t1dbf - t1bf
let dl[2] = t2df - t2f
let dl[3] = t2dbf - t2bf
let dly_min_ns = 1e9*vecmin(dl)
let dly_max_ns = 1e9*vecmax(dl)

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
if iavg >= 0
  echo "Error: the supply current measure failed or has the wrong sign"
  quit 1
end
let power_uw = -iavg*vddc*1e6
print gap_min_ns dly_min_ns dly_max_ns skew_max_ns power_uw
.endc
.end
