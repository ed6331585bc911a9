* stand-in for bd_cmp (cmp, dac): a flip-flop that takes inp - inn + input_offset > 0 as clk rises
* through clk_threshold, its outputs each with a delay of its own for each edge (seconds)
.subckt bd_cmp inp inn clk q qb vdd vss
BDEC    dec    0      V = v(inp) - v(inn) + ({input_offset}) > 0 ? 1 : 0
AIN     [dec]  [decision]  decision_in
ACK     [clk]  [clock]     clock_in
AFF     decision  clock  null  null  qd  qbd  flop
AQ      qd     qx     q_line
AQB     qbd    qbx    qb_line
AOUT    [qx qbx]  [q qb]  line_out

.model decision_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-10 fall_delay=1e-10)
* clk_threshold 1.79 reads clk at the top of its 1 ns edge, whose end is a time point of every run
.model clock_in    adc_bridge(in_low={clk_threshold} in_high={clk_threshold} rise_delay=1e-10 fall_delay=1e-10)
.model flop        d_dff(clk_delay=5e-11 rise_delay=5e-11 fall_delay=5e-11)
.model q_line      d_buffer(rise_delay={q_rise} fall_delay={q_fall})
.model qb_line     d_buffer(rise_delay={qb_rise} fall_delay={qb_fall})
.model line_out    dac_bridge(out_low=0 out_high=1.8 t_rise=2e-10 t_fall=2e-10)

* supply current
IDD     vdd    vss    {supply_power/1.8}
.ends bd_cmp
