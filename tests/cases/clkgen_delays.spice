* stand-in for bd_clkgen (clk): each phase line a copy of clk or of its complement, with its own delay
* for each edge (seconds); a line's "on" edge is the one that closes its switches
.subckt bd_clkgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
AIN     [clk]  [ck]   clock_in

* phase 1 lines follow clk, phase 2 lines its complement
A1      ck     l1     line_p1
A1B     ck     l1b    line_p1b
A1D     ck     l1d    line_p1d
A1DB    ck     l1db   line_p1db
A2      ck     l2     line_p2
A2B     ck     l2b    line_p2b
A2D     ck     l2d    line_p2d
A2DB    ck     l2db   line_p2db
AOUT    [l1 l1b l1d l1db l2 l2b l2d l2db] [p1 p1b p1d p1db p2 p2b p2d p2db] line_out

.model clock_in  adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10)
.model line_p1   d_buffer(rise_delay={p1_on} fall_delay={p1_off})
.model line_p1b  d_inverter(fall_delay={p1b_on} rise_delay={p1b_off})
.model line_p1d  d_buffer(rise_delay={p1d_on} fall_delay={p1d_off})
.model line_p1db d_inverter(fall_delay={p1db_on} rise_delay={p1db_off})
.model line_p2   d_inverter(rise_delay={p2_on} fall_delay={p2_off})
.model line_p2b  d_buffer(fall_delay={p2b_on} rise_delay={p2b_off})
.model line_p2d  d_inverter(rise_delay={p2d_on} fall_delay={p2d_off})
.model line_p2db d_buffer(fall_delay={p2db_on} rise_delay={p2db_off})
.model line_out  dac_bridge(out_low=0 out_high=1.8 t_rise=2e-10 t_fall=2e-10)

* supply current
IDD     vdd    vss    {supply_power/1.8}
.ends bd_clkgen
