# botdelta testbenches

Every bench is a plain ngspice deck in benches/ that prints its figures as `name = value`;
signoff/botdelta.toml says which row each figure serves. The deck parameters are mode (0 = Mode A,
2.56 MHz; 1 = Mode B, 256 kHz) and, where a bench has them, xin (DC input as a fraction of the
0.8 V differential full scale) and vlate. Transient decks set their steps per clock period, so Mode
B costs what Mode A does. Clocks, phases and signals reach each block through 1 kOhm with 1 ns edges.
A measure that fails, or a reading outside the method's assumptions, ends the run with an error,
so no figure is printed from a stale value. Every measure of int1_offset, int1_settle, the ratio
decks, dac, clk and cmp is preset to a value it cannot take and checked. tests/test_decks.py and
tests/test_benches.py run each deck on behavioural stand-ins of its blocks (tests/cases/),
tests/test_model.py runs the model's noise and battery runs on them, and
tests/test_match.py runs model/decks/mod_sine.sp on a stand-in of bd_mod: known answers, unequal values in both orders wherever a deck takes a worst,
and missing or garbled inputs that must fail (`make unit`).

## Phases in the block benches

The integrator benches make the eight phase lines from unit pulses scaled by the supply: phi2 is
the first half of each cycle, phi1 the second; p1 and p2 fall 1 ns before p1d and p2d, and 2 ns
pass from p1d or p2d low to the other phase's rise. The modulator bench uses bd_clkgen instead.

## mod

The whole modulator (top/bd_mod.spice) starts from a supply ramp of 20 cycles; the references, vcm
and the input follow the ramp, so no pin rises above vdd. After 64 more cycles, 256 are counted.

| figure | how |
|---|---|
| ones_err | abs(ones/256 - (1 + xin)/2), bs read in mid phi2 |
| power_uw | mean VDD power over the counted cycles (references, input and clock sources excluded) |
| int1_vocm_mv, int2_vocm_mv | worst abs(output CM - vcm) of each integrator at each counted phi2 end |
| wrong_decisions | decisions against the sign of x2 at clk's rise, where abs(x2) > 5 mV |
| p1_rise_early_ns, p1_rise_late_ns | earliest 10 % and latest 90 % crossing of p1's rise after clk's, every cycle after the ramp |

The latch regenerates within a few time steps, so a step that spans p1's rise lets the step, not
x2, decide (819 of 5100 decisions in the CI run at aee315e, reltol 1e-3; docs/design-notes.md,
Benches 6). Five dummy pulse
sources force a time point every 200 ps from 3.4 to 7.2 ns after clk starts to rise, in every
cycle, and the deck runs at reltol = 1e-3 with gear integration, a maximum step of tper/25 and
KLU (trapezoidal integration at that tolerance moved int2's output CM by up to 7.8 mV at ff_hot;
the runs and the comparison with the old setting are in docs/design-notes.md, Benches 24). It stops with an
error when p1's rise (10 % to 90 % of the supply) leaves that window in any cycle after the ramp,
and prints the earliest and latest rise as p1_rise_early_ns and p1_rise_late_ns.

## int1_step, int2_step

dp = dn = vcm. 40 cycles of zero input let the CMFB settle; a negative input then drives the
output to about -0.5 V a side (int2_step: -0.2 V a side for 10 cycles, about -0.6 V at tt), and a
small positive input ramps it through +-0.45 V a side at about 10 mV a cycle (int1_step: 100 cycles;
int2_step: 110 cycles of 25 mV, then 26 cycles of +0.1 V). The output and the summing nodes are
sampled at each phi2 end (int2_step: cycles 51 to 185). A leaky amplifier's output settles where its
summing node meets the input, so int2_step's strong drive and push take it to about +-0.3 V a side
(the retired planted fault int2_group2_pmos_short reached -0.33 / +0.31 V at fs_hot; docs/design-notes.md,
Benches 19), while the 25 mV ramp
crosses the balanced output as before.
gain_db = 20 log10(-d vout / d vsum) between the two samples around the balanced output;
gain_min_db is the least neighbour gain over +-0.37 V a side. The lines `sx vout vsum vcm` (a side,
volts) are the s(x) table for the model. idd_ua is the block's supply current over cycles 30 to 40.
int1_step stops with an error when the ramp does not reach both -0.37 and +0.37 V a side, since
int1_window reads gain_min_db. int2_step, whose window no row judges (x2 stays within about +-0.27 V
a side), prints ramp_low_v and ramp_high_v and then gain_min_db only when the ramp crossed the
whole window; short of it, it prints no gain_min_db, and the model refuses every input level at
which x2 leaves the reach (section model).

## int1_start, int2_start, int1_offset

The supply ramps over 20 cycles; vcm and dp = dn = vcm follow it, or, with vlate = 1, arrive from
cycle 20 to 25. The differential loop is closed by E-sources, inp = vcm - (outp - outn)/2 + kick
and inn = vcm + (outp - outn)/2 - kick, so the input CM stays at vcm. A kick of 50 mV a side in
cycles 16 to 20 moves the output DM away from zero.

settle_cycles counts from the start of the ramp to the last phi2-end sample that misses either
target (output CM within 30 mV of vcm, DM within 1 mV of its last value), plus one. It reads 9999
when the last sample misses, when the last DM is more than 20 mV from zero, or when the kick moved
the DM by less than 20 mV (a dead block, or a DM loop that never left zero).

int1_start also samples each half's gate level, gp - sp (the PMOS gate against its summing node),
at each phi2 end. Every source starts at 0 V, so the level shift and the battery start empty; the
deck sets no .ic, and it stops with an error when either gate is more than 1 mV from its summing node
at t = 0.

| figure | how |
|---|---|
| level_cycles | from the start of the ramp to the last sample of either half more than 1 mV from that half's last level, plus one; 9999 when one of the last four samples misses (a level still moving) |
| level_mv | the last level, mean of the halves: the battery's vb - vcm (vb = y, the CMFB reference inverter's output) |

int1_offset runs the same closure for 80 cycles: the settled input DM is the input-referred offset,
vos_mv, the mean of the last four samples. kick_mv is the output DM's move from cycle 15 to cycle 20,
54.1 to 58.7 mV on the cells as built at the five corners (docs/design-notes.md, Benches 15; CS1/CI1
= 0.2 closes a fifth of the distance to the kick's 100 mV each cycle). The run fails when the kick moved the DM by less than +20 mV (a dead block, or
one that integrates with the wrong sign and runs away), when a sample was not measured, when the
output CM is more than 30 mV off, or when the DM still moves by more than 0.1 mV. The bench does not
judge the amplifier's gain: a gain of A reads vos / (1 + 1/A), and the int1_gain row holds A above 100.

## int1_settle

Four copies of bd_int1, each loaded by a bd_int2 whose CS2 takes the DAC level in phi2. In cycle
63 the inputs step to xin = +-0.9 and the DAC levels to the opposite decision; cycle 64's phi2
integrates the step. Two copies run the real phases; the other two run cycle 64's phi2 ten times as
long, then one normal phi1. The output DM change is read 1 ns before the end of the phi1 that
follows, where int2 samples it. unsettled_pct = 100 abs(dV - dV_long) / abs(dV_long), the worse
sign. The run fails when a start CM is more than 30 mV from vcm or the long copy's change is more
than 10 % from CS1/CI1 (in - d), so that a dead or railed block gives no figure.

## int1_loop, int2_loop

A clocked transient of 96 cycles ends 5 ns before p2 falls. vctl and each CI's voltage are then held
by sources (the CIs through 1 GOhm), the phases are frozen in phi2, and the operating point is
solved again; the run fails if an output or summing node moved by more than 5 mV.

bd_int1's PMOS gates gpp and gpn have no DC path: the battery reaches them through switches and
capacitors only, so in an operating point gmin or leakage would set them. int1_loop therefore holds
each summing node to gate voltage (sp to gpp, sn to gpn) as it holds the CIs: a source through a
resistor that is open (1e18 Ohm) during the transient and set after it to 1 GOhm and to the level at
the transient's end. The gates start at vcm (.ic), as a battery charged from y = vcm puts them. The
transient must hold the output CM, vctl and each level within 1 mV over its last cycle, and the 5 mV
check covers gpp and gpn. At the hot corners the junctions on the summing nodes and gates leak a few
pA, which the 1 GOhm holds turn into mV (7.6 pA and 7.8 mV at fs_hot); after a first operating point
int1_loop takes each hold's drop out of its source and solves again. hold_corr_mv prints the largest
drop, and a drop over 20 mV (a leaking or railed block) fails the run.

The PMOS's share of the gain, alpha_p = gm_p / (gm_n + gm_p), is read in the held operating point at
0.1 Hz, far below the gate holds' corner (1 GOhm with Cls and Cb, about 100 Hz), where the holds
close the loop: a differential drive in series with the gate holds puts sp - sn at -alpha_p A / (1 +
A) of it, and one in series with the CI holds at 1 / (1 + A) of it, which corrects the first for the
finite gain A. The run fails when 1 / (1 + A) is not between 0 and 0.5, or alpha_p not between 0.02
and 0.98 (a cell without gpp and gpn, where the holds reach nothing, reads 0). int1_loop prints
alpha_p and level_mv, the held gp - sp, mean of the halves, with the loop's figures.

Two AC runs inject a differential test current into sp/sn and into outp/outn, and the return ratio
of the amplifier's transconductance follows from the two-port, T = z12 (z12 - z21) / (z11 z22 -
z12^2). pm_deg = 180 + arg T at the first fall of abs(T) through 1.

int2_loop also servoes its vctl hold on the output CM error through a low-pass of 1e6 s, closed in
the operating point and open at every AC frequency; vtrim_mv prints how far it moved vctl.

## int1_ratio

p2 and p2d are held closed and sp, sn held at vcm by sources. A DC sweep first finds the vctl at
which the held outputs' sources carry no current, and vctl is held there (vctl_v prints it); the
PMOS gates are held at vctl - vcm above the summing nodes, the battery's level, so the PMOS works at
its operating point. In band the battery holds gp - sp, so the loop sees the PMOS's whole
drain-gate capacitance across CI1; a single step with gp floating would pass it through the level
shift's divider, from a gate that leakage sets (docs/design-notes.md, Benches). The outputs step by 0.2 V (outp up,
outn down), then the CS1 bottom plates (dp up, dn down) by 0.2 V; the charge into each held summing
node over 100 ns from 10 ns before the step, less the same span before, gives CI_eff and CS_eff of
each half. The charge is read from a meter, a current-controlled current source that copies the
holding source's current into 1 pF, because ngspice's integral of a saved current misses half a
time step at each of its jumps. Each charge keeps its sign: a step up pushes charge into sp and a
step down draws it from sn, so a capacitor on the other half's output or DAC level reads negative
and the run fails. err_pct = 100 abs(CI_eff / CS_eff / 5 - 1), the worse half. The
charge through each gate's hold at the outputs' step is the PMOS's drain-gate capacitance, which
reaches the summing node's meter through the hold and so is part of CI_eff; cgd_ff prints it (mean
of the halves), and the run fails when either half's is under 0.5 fF or of the wrong sign (a cell
without gpp and gpn, or a gate on the other half's output). The model's
model/decks/int2_ratio.sp is the same deck on bd_int2 (CS2 and CI2, against 2.5).

## dac

A second bd_dac, on references of its own through 20 Ohm, has y and yb tied and swept from 0 to vdd
in a DC run: every static input state, the SR latch's passing state y = yb = 1 and each mux's gate
crossover among them. short_ua is the worst current from vrefp into vrefn. A transient drives the
first DAC from bd_cmp, whose decision changes every cycle, into the modulator's wire loads and 1 pF
and 0.2 pF sampling capacitors through lvt switches. settle_ns is the time from phi2's start until
CS1's bottom plate stays within 0.1 mV of its end value; overlap_ns is the time y and yb are both
above vdd/2. The run fails when an output does not swing 0.8 V.

## cmp

The comparator is clocked through 1 kOhm, its inputs driven through 10 kOhm and 0.1 pF a side.
Eight decisions at each input CM (0.65, 0.9 and 1.15 V): +1 mV, -0.54 V, +1 mV, -1 mV, +0.54 V,
+1 mV, -0.54 V, -1 mV. A 1 mV decision follows a large one of each sign, so a comparator that
toggles, sticks or remembers its last decision fails. q and qb are checked 40 ns after clk rises
and again 2 ns before the next rise. err_count counts the wrong decisions; tdec_ns is the slowest
decision where q reverses.

## clk

bd_clkgen with 60 fF on each of its eight lines. gap_min_ns is the time from the last line of the
closing phase off to the first line of the opening phase on, over p, pb, pd and pdb, at both clock
edges (vdd/2 crossings). dly_min_ns and dly_max_ns span the bottom-plate delays of both phases and
both complements; skew_max_ns is the largest crossing difference between a line and its complement.

## model

A command bench (`python3 -m model sndr`), run at each corner and mode. It makes its own block runs
through the corner's header and cell netlist, in its run folder: int1_step and int2_step for the
s(x) tables, int1_ratio and model/decks/int2_ratio.sp for CS/CI from charges, the transient, hold,
operating-point check and alpha_p of int1_loop followed by a .noise run of the summing nodes
(default solver; the bench's holds, the gate holds among them, made noiseless), and
model/decks/int1_battery.sp for the battery's capacitors. The six runs go side by side, at most three
at once, each ngspice on one thread in its own folder under $SIGNOFF_DIR; every run is let finish,
and any failed run ends the bench with an error that names each failed run.

The model (model/) then runs the loop of the charge equations on those parameters: a coherent sine
on bin 53 (Mode A) or 29 (Mode B) of 2^16 points after 1024 cycles of settling, at 12 levels from
-40 to -1 dBFS, Hann window, signal in three bins, DC in two, noise and distortion in the other bins
up to fs/(2 OSR). e1 holds kT/C of CS1 (4kT/CS a sample), the summing node's white noise as the
samples take it (its .noise density less the flicker fit, integrated over 10 Hz to 1 GHz) and a
flicker sequence of the fitted density (white + flicker/f over 100 Hz to 100 kHz); e2 holds kT/C of
CS2. ngspice has no periodic noise analysis, so the amplifier's noise is an estimate from .noise
about the held phi2 point. The seed is signoff's, or 1.

e1 also holds the battery's sampled noise, which .noise cannot see: alpha_p^2 kT (2/Cb + 1/(Cls +
Cgs)) a half and a cycle in summing-node volts, twice that differential, added as kT/C is. alpha_p
comes from the noise run (int1_loop's held point). model/decks/int1_battery.sp holds sp, sn and the outputs
at vcm, vctl and the gates 20 mV above them, and steps gpp up and gpn down by 0.2 V
in phi2, then back in phi1: the summing node's charge gives Cls + Cb in phi2 and Cls in phi1, and the
gate's own charge less Cls gives Cgs, the gate's capacitance to the rest of the cell at that bias
(the PMOS's Cgs with its Cgd, Cgb and the switches' junctions), each the mean of the halves. It fails
on a charge of the wrong sign (a half crossed), a Cls or Cb under 0.1 pF, or no charge at all (a
cell without gpp and gpn).

The model never extrapolates s(x). An integrator's reach is the least of its table's two ends; a
step whose x or x' lies past it gives no number, so a level at which x1 or x2 leaves its reach in
any cycle (settling included), in the full or the noiseless run, is refused: it gets no SNDR, the
peak is taken over the levels inside, and a plain line names the refused levels and which
integrator left first. With no level inside, the bench fails. Step-bench rows closer than 1 mV a
side to the last row kept are dropped (a leaky amplifier repeats one point where it settles).

| figure | how |
|---|---|
| sndr_db, peak_dbfs | the best SNDR over the sweep and its input level |
| sndr_noiseless_db | the same loop without e1 and e2: quantization and the s(x) curves' distortion |
| sqnr_db | the ideal loop (c1 = 0.2, c2 = 0.4, no s(x), no noise) |
| noise_total_uv, noise_quantization_uv | in-band noise and distortion at the peak's level, full run and ideal loop |
| noise_ktc_uv, noise_battery_uv, noise_amp_white_uv, noise_amp_flicker_uv | the in-band parts of e1, from their densities |
| amp_white_nv_rthz, amp_flicker_corner_hz | the fitted summing-node density |
| alpha_p, battery_cb_pf, battery_cls_pf, battery_cgs_pf | the battery noise's inputs: the PMOS's share and the capacitors, a half |
| int1_c, int2_c, int1_gain_db, int2_gain_db | the block figures the model took |
| x1_peak_fs, x2_peak_fs | the largest abs(x1), abs(x2) over the counted cycles at the peak's level |
| x1_reach_fs, x2_reach_fs | each s(x) table's reach, the least of its two ends (full scale) |
| levels_refused | the levels refused |

tests/test_loop.py holds the model's loop and SNDR against a loop and a spectrum written in the test
from the charge equations: the same bits, x1 and x2 to rounding, with ideal and finite-gain
integrators, and the same SNDR within 0.01 dB. In that test (`make unit`) the ideal loop (sqnr_db) reads 80.28 dB at -3 dBFS in
Mode A, its peak over the sweep, and 92.48 dB at -3 dBFS in Mode B. On DC inputs the ones density
follows u exactly as x1's end value says.

`make records` runs the long record: 61 levels from -60 to 0 dBFS and 2^18 points, at tt and at
the worst corner of the short records.

## model_match

A command bench (`python3 -m model match`) at tt. model/decks/mod_sine.sp runs the transistor
modulator from the supply ramp of mod with one period of a sine at half scale over the 256 counted
cycles. For cycles -1 to 255 it prints the input as phi1 ended, the decision in force at mid phi2
and x1 3 ns before clk rises. The model's int1, on this run's own int1_step and int1_ratio, replays
the input and bitstream from cycle -1's x1. err_pct = 100 rms(x1_model - x1) / (max x1 - min x1).
The count starts at cycle 52 of the supply ramp's start: the replay needs only settled common-mode
loops, which come within 0.5 mV of their final values by cycle 40 at tt in both modes (docs/design-notes.md,
Benches 21). The deck
takes mod's numerical setting and guard (forced time points across p1's rise, gear at reltol 1e-3,
KLU) and runs side by side with int1_step and int1_ratio. The replay is open-loop, so a slip that the
model does not carry makes it drift: when it leaves int1's s(x) table while the transistor x1 stays
inside, err_pct is set to 100 and replay_left_table = 1, replay_left_cycle and err_before_left_pct
are printed with a note; a transistor x1 outside the table is an error, with no figure.

## decim_flow

A command bench: flow/run.py takes bd_sinc3 through the stock OpenROAD flow (sky130hd, flow/config.mk
and flow/bd_sinc3.sdc) with its work folder in $SIGNOFF_DIR, or in the folder given as its argument,
and reads the flow's own metrics. The flow times the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) views in one session, with the extracted parasitics and a 5 % derate, and its slack metrics
are the worst over both. It takes about 2 minutes on 2 cores.

| figure | how |
|---|---|
| drc_violations | detailedroute__route__drc_errors of the last detailed routing (5_2_route.json) |
| antenna_violations | nets or pins that check_antennas finds after routing, the larger count (5_2_route.json) |
| setup_slack_ns | finish__timing__setup__ws (6_report.json) |
| hold_slack_ns | finish__timing__hold__ws (6_report.json) |

A failed step, a missing metrics file or key, a value that is not finite, or a final report that
did not load both corners ends the run with an error, so no figure is printed.

## decim

The decimator's bench is a Python script (tb/decim.py) around two Icarus Verilog tops, not a deck.
Its bitstream has 43008 bits: 20480 from the model's loop (ideal integrators, c1 = 0.2 and
c2 = 0.4) on a sine of amplitude 0.5 and period 4096 cycles, then 10240 ones, 10240 zeros, 1024
alternating bits and 1024 zeros with a lone one every 331. The long runs give full-scale words of
both signs and drive the second integrator past 2^25, so the integrators wrap. The script stops
with an error when the stimulus misses either, or when a mode has fewer than 64 words.

tb/bd_sinc3_tb.sv holds reset for three clocks, releases it in mid-cycle, and moves bs 5 ns after
each rising edge, so the edge takes the previous bit. Words are read at the falling edge while
valid is high. The model's words (model/sinc3.py) are compared one by one with the RTL's, and a
missing or extra word counts as a mismatch.

tb/bd_sinc3_reset_tb.sv starts with every register at x, runs four clocks with bs toggling, holds
reset for three clocks and then runs 1024. Every bit of word and valid that is x or z is counted
at both clock edges, from reset's fall on. The run is refused when the outputs were already known
before reset or no word came out after it.
tests/test_decim.py runs the reset test on a stand-in whose word register reset does not clear
(tests/cases/sinc3_word_unreset.sv): it must count 26 unknown bits on each of 261 edges in mode 0
and 517 in mode 1, and it does (make unit).

| figure | how |
|---|---|
| mismatches_mode0, mismatches_mode1 | words that differ from the model's, or are missing, extra or unknown |
| mismatches | both modes |
| unknowns | unknown output bits of the reset test, both modes |
