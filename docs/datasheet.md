# botdelta datasheet

botdelta is a second-order, single-bit, switched-capacitor delta-sigma ADC channel for a SKY130
microcontroller. A differential input of +-0.8 V full scale around 0.9 V goes through two
fully differential inverter-based integrators in a CIFB loop (a1 = a2 = 1, c1 = 0.2, c2 = 0.4), a
StrongARM quantizer and a one-bit reference DAC to a bitstream. A sinc3 decimator in
SystemVerilog turns the bitstream into 26-bit words. The two halves of each integrator share a
header and a footer, whose gates a switched-capacitor common-mode feedback drives, so there is no
bias network (Integrators, below).

| | Mode A (mode = 0) | Mode B (mode = 1) |
|---|---|---|
| sample clock clk | 2.56 MHz | 256 kHz |
| oversampling ratio, decimation ratio | 128 | 256 |
| signal band | 10 kHz | 500 Hz |
| word rate | 20 kS/s | 1 kS/s |
| integrators | both finger groups on | group 1 on, group 2 cut from the supply and the outputs |

Every figure in this datasheet names the run that made it and whether it comes from the model,
the schematic, the extracted layout of bd_int1, the RTL or the routed decimator. The tables
between the DATASHEET markers are written by `python3 tools/results_table.py COMMIT RUN` from one
whole `signoff run signoff/botdelta.toml`; the curves by `python3 tools/datasheet_plots.py RUN`
from the same run.

## Block diagram

```
 inp --1k--+                                 vrefp vrefn
 inn --1k--+                                    |    |
           v                                    v    v
      +---------+  x1p/n  +---------+  x2p/n  +-------+  y, yb   +--------+
      | bd_int1 |-------->| bd_int2 |-------->|bd_cmp |--------->| bd_dac |
      | CS1 1p  |         | CS2 .2p |         |StrongA|   bs     | 2 muxes|
      | CI1 5p  |         | CI2 .5p |         |+ SR   |----+     +--------+
      +---------+         +---------+         +-------+    |       | d1p/n, d2p/n
        ^  ^  ^             ^  ^  ^              ^         |       | (to CS bottom
        |  |  +-- d1p/n ----|--|--+-- d2p/n      | p1      |       |  plates in phi2)
        |  |                |  |                 |         v
 vcm ---+  +-- mode --------+  +-- mode     +-----------+  +-----------+
 clk ---------------------------------------| bd_clkgen |  | bd_sinc3  |--> word[25:0], valid
   p1 p1b p1d p1db p2 p2b p2d p2db -> all   +-----------+  | (RTL)     |<-- clk, rst_n, mode
```

bd_mod (top/bd_mod.spice) is the analog part, bd_sinc3 (rtl/bd_sinc3.sv) the logic. Each cycle,
with clk high (phi1), CS1 samples the input and CS2 samples x1; the comparator decides on p1's
rise; with clk low (phi2), the CS bottom plates go to the DAC's levels and both integrators
integrate. bs changes only after clk rises, and bd_sinc3 registers it on clk's rising edge, so a
word's newest bit is the decision of four edges before.

## Integrators

Each integrator samples its input on CS in phi1 and integrates CS/CI (in - d) onto CI in phi2,
with bottom-plate sampling through lvt transmission gates. Its amplifier is a pair of inverters
driven from the summing nodes (sp, sn), in two finger groups. The two halves of a group
share one header (a PMOS from vdd) and one footer (an NMOS to vss), so each group is a
complementary differential pair with tail devices. vctl drives every header and footer gate.
Coupling capacitors from outp and outn move vctl within the phase. Refresh capacitors, charged
between vcm and a reference Y in phi1, are placed between the outputs and vctl in phi2, which
moves vctl toward Y plus the output common-mode error. Y is the output of an auto-zeroed
switched-capacitor integrator of that error, built on one inverter.

In bd_int1 only the NMOS gates sit on the summing nodes. Each half's PMOS gates (both groups) sit on
their own node gp, coupled to the summing node by a level-shift capacitor Cls of 1 pF. A battery
capacitor Cb of 0.5 pF is charged between Y and vcm in phi1 and placed across Cls in phi2, so gp
sits at Y - vcm above the summing node and the PMOS takes the summing node's signal (0.74 of a step
within the phase, all of it at low frequency). Y is the level that the header needs on vctl, so the
PMOS's gate follows the corner and the PMOS keeps saturation up to about 1.37 V of output at
every locked corner (a DC sweep, docs/design-notes.md, bd_int1 14); with its gate on the summing
node it left saturation above about 1.2 V at the hot corners. The battery's sampled noise,
alpha_p^2 kT (2/Cb + 1/(Cls + Cgs)) a half, alpha_p the PMOS's share of the gain, is invisible to
.noise; the model adds it.

In Mode B (mode = 1) a PMOS above group 2's header and an NMOS below its footer turn off, so group
2 draws no current, and transmission gates between group 2's drains and the outputs open. No
device switched by the mode pin touches vctl. In bd_int1 the mode pin also turns off the second
finger of the common-mode reference inverter.

Devices, one half unless marked shared (W and L in um, from cells/bd_int1.spice and
cells/bd_int2.spice):

| part | bd_int1 | bd_int2 |
|---|---|---|
| inverter NMOS, group 1 | nfet_01v8 (regular Vt), W 1, L 16.8 | nfet_01v8_lvt, W 0.42, L 6 |
| inverter PMOS, group 1 | pfet_01v8_lvt, W 8, L 4, gate on gp | pfet_01v8_lvt, W 2, L 4 |
| header, group 1, shared | pfet_01v8 (regular Vt), W 5.6, L 0.25 | pfet_01v8_lvt, W 0.42, L 12 |
| footer, group 1, shared | nfet_01v8_lvt, W 5.6, L 0.5 | nfet_01v8_lvt, W 0.42, L 12 |
| inverter NMOS, group 2 | nfet_01v8 (regular Vt), W 3, L 8 | nfet_01v8_lvt, W 2.52, L 6 |
| inverter PMOS, group 2 | pfet_01v8_lvt, 6 fingers of W 8, L 4, gate on gp | pfet_01v8_lvt, W 12, L 4 |
| header, group 2, shared | pfet_01v8 (regular Vt), 2 fingers of W 18, L 0.25 | pfet_01v8_lvt, W 0.42, L 1 |
| footer, group 2, shared | nfet_01v8_lvt, 2 fingers of W 18, L 0.5 | nfet_01v8_lvt, W 0.42, L 1 |
| group 2 supply switches, shared | pfet_01v8 W 4 and nfet_01v8 W 2, L 0.15 | pfet_01v8 W 2 and nfet_01v8 W 1, L 0.15 |
| group 2 output gates | nfet_01v8 W 2 and pfet_01v8 W 4, L 0.15 | nfet_01v8 W 0.42 and pfet_01v8 W 0.84, L 0.15 |
| common-mode reference inverter, shared | pfet_01v8 W 2, L 0.5 and nfet_01v8 W 0.42, L 16.8, with a Mode A finger of pfet_01v8 W 8, L 0.5 and nfet_01v8 W 1, L 2 | pfet_01v8 W 0.42, L 12 and nfet_01v8_lvt W 0.42, L 16 |
| sampling switches | nfet_01v8_lvt W 4 and pfet_01v8_lvt W 8, L 0.35 | nfet_01v8_lvt W 0.84 and pfet_01v8_lvt W 1.68, L 0.35 |
| CS and CI, cap_mim_m3_1 units | 2 and 10 of 15.66 x 15.66 | 2 and 5 of 6.92 x 6.92 |
| level shift Cls and battery Cb, cap_mim_m3_1 units | 2 and 1 of 15.66 x 15.66 | none |
| battery switches | nfet_01v8_lvt W 1 and pfet_01v8_lvt W 2, L 0.35 | none |
| wire loads | extracted from the drawn layout | estimated, ideal capacitors of 2 to 80 fF |

The specification describes both integrators as pseudo-differential nfet_01v8_lvt and pfet_01v8_lvt
inverters. The shared header and footer follow the plan (botdelta architecture, "Blocks, ports and
budgets"). bd_int1's inverter NMOS are regular-Vt because an lvt cell starved at the cold corners
(design review C1). A regular-Vt NMOS at Vgs = vcm held the amplifier's current within about 1.5
times over the corners in a diagnostic DC deck that is not kept. The whole block's supply current,
with the CMFB's reference inverter and the switches, spreads 2.8 times in Mode A, from 8.15 uA at
ss_cold to 22.6 uA at ff_hot (int1_step at commit 7f438aa, docs/design-notes.md, bd_int1 8).
doc/design_review.rst (Departures from the specification's circuit) gives each departure, its reason
and the run that supports it.

Of the other blocks, only the DAC departs from the specification's description. Its muxes are
single devices, a PMOS alone on vrefp and an NMOS alone on vrefn, so that they break before they
make (design review C11). bd_mod carries estimated wire loads of 20 fF on each of x1p and x1n,
10 fF on x2p and x2n, 30 fF on d1p and d1n and 20 fF on d2p and d2n. The phase lines, bs and bsb
carry none in the modulator.

## Pins

| pin | block | direction | level | what |
|---|---|---|---|---|
| inp, inn | bd_mod | analog in | 0.9 V common mode, +-0.4 V a side | differential input; full scale +-0.8 V differential (vrefp - vrefn). Sampled on CS1 (1 pF a side) each cycle; the benches drive it through 1 kOhm a side |
| vrefp, vrefn | bd_mod | analog in | 1.3 V, 0.5 V | references; the DAC switches them onto CS1 and CS2 each cycle, so they carry the DAC's charge (not measured here; the power figures exclude them) |
| vcm | bd_mod | analog in | 0.9 V | midpoint of the references: the CS top plates' level in phi1 and both integrators' output common-mode target |
| clk | both | digital in | 0 / vdd, 50 % duty | sample clock; high is phi1. Mode A 2.56 MHz, Mode B 256 kHz |
| mode | both | digital in | static | 0: Mode A (ratio 128); 1: Mode B (ratio 256). Set it before releasing rst_n and hold it; a change of mode while running was not simulated (the start-up rows start from a supply ramp) |
| bs | bd_mod out, bd_sinc3 in | digital | 0 / vdd | bitstream: 1 when x2p > x2n; the mean of 2 bs - 1 is the input over full scale |
| rst_n | bd_sinc3 | digital in | active low | asynchronous reset of every register of bd_sinc3. Its release must be synchronous to clk, away from clk's rising edge (the benches release it at the falling edge): bd_sinc3 has no reset synchroniser |
| word[25:0] | bd_sinc3 | digital out | two's complement | decimated word, +-2^24 at full scale in both modes (Mode A's R^3 = 2^21 is shifted up by 3); it changes on the rising edge of clk on which valid rises |
| valid | bd_sinc3 | digital out | | high for one clk period as each new word appears: every 128 (Mode A) or 256 (Mode B) clocks |
| vdd, vss | bd_mod | supply | 1.7 to 1.9 V | the analog supply; the decimator is a sky130hd block on its own digital supply |

Transfer: word = 2^24 (v(inp) - v(inn)) / (vrefp - vrefn), within the modulator's error; a
positive input gives more ones. bs and the words are the previous cycle's decision: the first
three words after reset hold the sinc3's fill and are to be discarded.

## Operating conditions

| | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V | the corners run 1.7 V cold and 1.9 V hot |
| temperature | -40 | 27 | 85 | C | |
| input common mode | | 0.9 | | V | = vcm |
| input, differential | -0.8 | | 0.8 | V | full scale; the peak SNDR lies below it (tables below) |
| references vrefp, vrefn | | 1.3, 0.5 | | V | |
| source impedance | | 1 | | kOhm | a side, as the benches drive the input |
| clk | | 2.56 / 0.256 | | MHz | Mode A / Mode B, 50 % duty, 1 ns edges in the benches |
| corners run | | | | | tt (1.8 V, 27 C), ss_cold and sf_cold (1.7 V, -40 C), ff_hot and fs_hot (1.9 V, 85 C); resistors and capacitors high at the cold corners, low at the hot |

## Results

Each row of the specification and of the project's own guards, at the five corners and in both
modes. Source, read from the netlist each bench's runs were given: "extracted bd_int1" is a
transistor bench of bd_int1 alone, as extracted from its drawn layout (layout/bd_int1.tcl, wiring
capacitance); "extracted bd_int1, schematic rest" adds other blocks from their SPICE netlists with
estimated wire loads (the modulator, int1_settle); "schematic" a transistor bench of blocks other
than bd_int1; "model" the Python model (model/) on block runs made at the same corner; "RTL,
Icarus" and "routed, OpenROAD" the decimator. The run named below (the clean-clone CI run at
aa82660) ended SIGNOFF FAIL on int1_settle alone, which was not yet on signoff/pending and is there
now; every planted fault was caught (README, Results), and every row below was judged in it. The rows' methods are in
docs/benches.md; the open rows, their causes and attempts in signoff/pending and
docs/design-notes.md.

<!-- DATASHEET RESULTS: generated by tools/results_table.py; do not edit by hand -->

From `signoff run signoff/botdelta.toml` at commit aa82660: spec/values.csv and report.json of that run. Each cell is the worst value at that corner over the row's other parameters (the input, for the rows that have two); a blank cell is a corner the row does not run at.

| row | mode | source | limit | unit | tt | ss_cold | ff_hot | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|---|---|---|
| ones_density | A | extracted bd_int1, schematic rest | <= 0.03 |  | 0.00391 | 0.00391 | 0 | 0 | 0 | met |
| ones_density | B | extracted bd_int1, schematic rest | <= 0.03 |  | 0 | 0.00391 | 0.00391 | 0 | 0 | met |
| ones_density_tt | A | extracted bd_int1, schematic rest | <= 0.03 |  | 0.00391 |  |  |  |  | met |
| ones_density_tt | B | extracted bd_int1, schematic rest | <= 0.03 |  | 0 |  |  |  |  | met |
| power_a | A | extracted bd_int1, schematic rest | <= 80 | uW | 39.9 |  |  |  |  | met |
| power_b | B | extracted bd_int1, schematic rest | <= 10 | uW | 4.56 |  |  |  |  | stretch, met |
| int1_gain | A | extracted bd_int1 | >= 40 | dB | 46.3 | 44.2 | 46 | 48.2 | 44.9 | met |
| int1_gain | B | extracted bd_int1 | >= 40 | dB | 47.1 | 47 | 46.5 | 47.4 | 45.9 | met |
| int2_gain | A | schematic | >= 40 | dB | 46 | 42.5 | 44.9 | 42.2 | 44.1 | met |
| int2_gain | B | schematic | >= 40 | dB | 45.3 | 43.7 | 43.8 | 43.3 | 43 | met |
| int1_pm | A | extracted bd_int1 | >= 60 | deg | 88.1 | 83.4 | 87.4 | 88.9 | 87.5 | met |
| int1_pm | B | extracted bd_int1 | >= 60 | deg | 90 | 92.8 | 89.9 | 90.2 | 89.9 | met |
| int2_pm | A | schematic | >= 60 | deg | 86.2 | 85.9 | 85 | 88.3 | 85.2 | met |
| int2_pm | B | schematic | >= 60 | deg | 90 | 90.9 | 90.4 | 90.3 | 90.5 | met |
| int1_startup | A | extracted bd_int1 | <= 64 | cycles | 40 | 40 | 40 | 40 | 40 | met |
| int1_startup | B | extracted bd_int1 | <= 64 | cycles | 40 | 40 | 40 | 40 | 40 | met |
| int2_startup | A | schematic | <= 64 | cycles | 30 | 36 | 30 | 34 | 30 | met |
| int2_startup | B | schematic | <= 64 | cycles | 30 | 30 | 30 | 30 | 30 | met |
| int1_offset | A | extracted bd_int1 | <= 4 (sigma, 30 samples) | mV | 0.918 |  |  |  |  | met |
| int1_offset | B | extracted bd_int1 | <= 4 (sigma, 30 samples) | mV | 2.06 |  |  |  |  | met |
| ci1_cs1_ratio |  | extracted bd_int1 | <= 0.3 | % | 0.0263 | 0.0224 | 0.0365 | 0.02 | 0.0319 | met |
| sndr_a | A | model, on block runs of extracted bd_int1, schematic rest | >= 66 | dB | 78.7 | 80 | 79 | 77.9 | 79.1 | met |
| sndr_b | B | model, on block runs of extracted bd_int1, schematic rest | >= 72 | dB | 82.9 | 84.4 | 81.1 | 84.6 | 81.4 | met |
| sndr_a_stretch | A | model, on block runs of extracted bd_int1, schematic rest | >= 70 | dB | 78.7 | 80 | 79 | 77.9 | 79.1 | stretch, met |
| model_match | A | model replay against transistors (extracted bd_int1, schematic rest) | <= 5 | % | 1.33 |  |  |  |  | met |
| model_match | B | model replay against transistors (extracted bd_int1, schematic rest) | <= 5 | % | 0.442 |  |  |  |  | met |
| decim_bench |  | RTL, Icarus | <= 0 |  | 0 |  |  |  |  | met |
| decim_reset |  | RTL, Icarus | <= 0 |  | 0 |  |  |  |  | met |
| decim_route |  | routed, OpenROAD | <= 0 |  | 0 |  |  |  |  | met |
| decim_antenna |  | routed, OpenROAD | <= 0 |  | 0 |  |  |  |  | met |
| decim_setup |  | routed, OpenROAD | >= 0 | ns | 193 |  |  |  |  | met |
| decim_hold |  | routed, OpenROAD | >= 0 | ns | 0.261 |  |  |  |  | met |
| mod_decisions | A | extracted bd_int1, schematic rest | <= 0 |  | 0 | 0 | 0 | 0 | 0 | met |
| mod_decisions | B | extracted bd_int1, schematic rest | <= 0 |  | 0 | 0 | 0 | 0 | 0 | met |
| int1_startup_late | A | extracted bd_int1 | <= 64 | cycles | 41 | 51 | 41 | 40 | 42 | met |
| int1_startup_late | B | extracted bd_int1 | <= 64 | cycles | 41 | 40 | 39 | 40 | 38 | met |
| int2_startup_late | A | schematic | <= 64 | cycles | 47 | 51 | 48 | 38 | 52 | met |
| int2_startup_late | B | schematic | <= 64 | cycles | 40 | 39 | 40 | 39 | 41 | met |
| int1_window | A | extracted bd_int1 | >= 40 | dB | 41.4 | 41.1 | 41.8 | 40.5 | 41.2 | met |
| int1_window | B | extracted bd_int1 | >= 40 | dB | 42.7 | 42 | 42.9 | 42.1 | 42.6 | met |
| int1_settle | A | extracted bd_int1, schematic rest | <= 0.1 | % | 0.262 | 0.495 | 0.302 | 0.0825 | 0.614 | pending |
| int1_settle | B | extracted bd_int1, schematic rest | <= 0.1 | % | 0.0263 | 0.024 | 0.048 | 0.00262 | 0.115 | pending |
| int1_vocm | A | extracted bd_int1, schematic rest | <= 30 | mV | 12.8 | 19.8 | 29.3 | 4.68 | 29.7 | met |
| int1_vocm | B | extracted bd_int1, schematic rest | <= 30 | mV | 7.38 | 10.7 | 19.9 | 11.2 | 22.5 | met |
| int2_vocm | A | extracted bd_int1, schematic rest | <= 30 | mV | 11.7 | 11.7 | 12.5 | 14 | 19.7 | met |
| int2_vocm | B | extracted bd_int1, schematic rest | <= 30 | mV | 2.85 | 7.86 | 5.08 | 11 | 6.02 | met |
| clk_gap | A | schematic | >= 2 | ns | 3.52 | 4.39 | 2.89 | 4.21 | 3.17 | met |
| clk_gap | B | schematic | >= 2 | ns | 3.52 | 4.39 | 2.89 | 4.21 | 3.17 | met |
| clk_bp_delay_min | A | schematic | >= 0.5 | ns | 0.646 | 0.792 | 0.556 | 0.744 | 0.653 | met |
| clk_bp_delay_min | B | schematic | >= 0.5 | ns | 0.646 | 0.79 | 0.55 | 0.744 | 0.65 | met |
| clk_bp_delay_max | A | schematic | <= 1 | ns | 0.696 | 0.913 | 0.581 | 0.842 | 0.657 | met |
| clk_bp_delay_max | B | schematic | <= 1 | ns | 0.7 | 0.92 | 0.581 | 0.842 | 0.657 | met |
| cmp_resolution | A | schematic | <= 0 |  | 0 | 0 | 0 | 0 | 0 | met |
| cmp_resolution | B | schematic | <= 0 |  | 0 | 0 | 0 | 0 | 0 | met |
| dac_short | A | schematic | <= 1 | uA | 0.00518 | 8.02e-06 | 0.207 | 4.34e-05 | 0.0751 | met |
| dac_settle | A | schematic | <= 64 | ns | 26.1 | 36.9 | 21.2 | 41.4 | 22 | met |

<!-- /DATASHEET RESULTS -->

### What the model's SNDR is made of

The SNDR rows come from the model, which runs the charge equations

    x1' - s1(x1') = x1 - s1(x1) + c1 (u + e1 - y + s1(x1'))
    x2' - s2(x2') = x2 - s2(x2) + c2 (x1 + e2 - y + s2(x2'))
    y = sign(x2 + osc)

on each integrator's measured s(x) table (gain, offset and curve, from its step bench), its CS/CI
ratio from charges, kT/C of CS1 and CS2, the first amplifier's noise density and the sampled noise
of its level-shift battery, all simulated at the row's corner. A coherent sine of 2^16 points is swept over 12 levels from -40 to -1 dBFS; the
spectrum is Hann-windowed and the noise and distortion summed over the band, DC and its leakage
left out. ngspice has no periodic noise analysis and its devices are silent in transient: the first
amplifier's noise is an estimate, from a .noise run about the held phi2 operating point, white and
flicker fitted and turned into noise a sample. The battery's noise is the formula above on alpha_p,
read in the same held point at 0.1 Hz, and on Cb, Cls and the gate's own capacitance, read from
charges in a deck of their own (model/decks/int1_battery.sp).

<!-- DATASHEET MODEL: generated by tools/results_table.py; do not edit by hand -->

From the model's run logs of `signoff run signoff/botdelta.toml` at commit aa82660 (spec/model/CORNER_mode_M/command.log); every figure is the model's, on block runs of the same corner. The amplifier's noise is an estimate from .noise about the held phi2 point (ngspice has no periodic noise analysis).

| figure | unit | mode | tt | ss_cold | ff_hot | sf_cold | fs_hot | what |
|---|---|---|---|---|---|---|---|---|
| sndr_db | dB | A | 78.7 | 80 | 79 | 77.9 | 79.1 | peak SNDR, full model |
| sndr_db | dB | B | 82.9 | 84.4 | 81.1 | 84.6 | 81.4 | peak SNDR, full model |
| peak_dbfs | dBFS | A | -3 | -1 | -3 | -4.5 | -3 | input level of the peak |
| peak_dbfs | dBFS | B | -6 | -4.5 | -4.5 | -6 | -6 | input level of the peak |
| sndr_noiseless_db | dB | A | 80.3 | 80.6 | 80.8 | 78.6 | 80.5 | peak SNDR without e1 and e2 (s(x) curves and quantization) |
| sndr_noiseless_db | dB | B | 90.7 | 91.4 | 86.7 | 90.2 | 87.3 | peak SNDR without e1 and e2 (s(x) curves and quantization) |
| sqnr_db | dB | A | 80.3 | 80.3 | 80.3 | 80.3 | 80.3 | peak SQNR of the ideal loop |
| sqnr_db | dB | B | 93.1 | 93.1 | 93.1 | 93.1 | 93.1 | peak SQNR of the ideal loop |
| noise_total_uv | uV rms | A | 46.6 | 50.5 | 45 | 42.9 | 44.4 | in-band noise and distortion at the peak |
| noise_total_uv | uV rms | B | 20.4 | 20.3 | 29.6 | 16.6 | 24.2 | in-band noise and distortion at the peak |
| noise_quantization_uv | uV rms | A | 38.8 | 104 | 38.8 | 33.1 | 38.8 | the ideal loop's, at the same level |
| noise_quantization_uv | uV rms | B | 7.12 | 7.43 | 7.43 | 7.12 | 7.12 | the ideal loop's, at the same level |
| noise_ktc_uv | uV rms | A | 11.1 | 9.26 | 12.9 | 9.26 | 12.9 | kT/C of CS1, in band |
| noise_ktc_uv | uV rms | B | 7.87 | 6.54 | 9.14 | 6.54 | 9.14 | kT/C of CS1, in band |
| noise_battery_uv | uV rms | A | 11.7 | 9.78 | 13.3 | 9.99 | 13 | first amplifier's level-shift battery, sampled (hand formula on block runs) |
| noise_battery_uv | uV rms | B | 8.38 | 7.02 | 9.37 | 7.17 | 9.15 | first amplifier's level-shift battery, sampled (hand formula on block runs) |
| noise_amp_white_uv | uV rms | A | 6.96 | 5.96 | 7.79 | 5.99 | 7.85 | first amplifier, white (estimate from .noise) |
| noise_amp_white_uv | uV rms | B | 4.97 | 4.26 | 5.62 | 4.25 | 5.66 | first amplifier, white (estimate from .noise) |
| noise_amp_flicker_uv | uV rms | A | 8.34 | 7.4 | 8.94 | 7.3 | 9.05 | first amplifier, flicker (estimate from .noise) |
| noise_amp_flicker_uv | uV rms | B | 11.1 | 9.06 | 12.6 | 8.8 | 12.8 | first amplifier, flicker (estimate from .noise) |
| amp_white_nv_rthz | nV/rtHz | A | 33.4 | 27 | 39.4 | 25.3 | 41.8 | first amplifier's white density at the summing node |
| amp_white_nv_rthz | nV/rtHz | B | 83.1 | 60.9 | 103 | 54.3 | 114 | first amplifier's white density at the summing node |
| amp_flicker_corner_hz | Hz | A | 12846 | 1.55e+04 | 1.06e+04 | 1.72e+04 | 9.68e+03 | its flicker corner |
| amp_flicker_corner_hz | Hz | B | 4.28e+03 | 5.32e+03 | 3.56e+03 | 6.32e+03 | 3.06e+03 | its flicker corner |
| int1_c |  | A | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | c1 = CS1/CI1 as the model took it |
| int1_c |  | B | 0.2 | 0.2 | 0.2 | 0.2 | 0.2 | c1 = CS1/CI1 as the model took it |
| int2_c |  | A | 0.399 | 0.399 | 0.399 | 0.399 | 0.399 | c2 = CS2/CI2 |
| int2_c |  | B | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | c2 = CS2/CI2 |
| int1_gain_db | dB | A | 46.3 | 44.2 | 46 | 48.2 | 45 | int1 gain from its s(x) table |
| int1_gain_db | dB | B | 47.1 | 47.1 | 46.4 | 47.4 | 45.9 | int1 gain from its s(x) table |
| int2_gain_db | dB | A | 46 | 42.5 | 44.9 | 42.2 | 44.1 | int2 gain from its s(x) table |
| int2_gain_db | dB | B | 45.3 | 43.7 | 43.8 | 43.3 | 43 | int2 gain from its s(x) table |

<!-- /DATASHEET MODEL -->

### Power and figures of merit

<!-- DATASHEET FOM: generated by tools/results_table.py; do not edit by hand -->

From `signoff run signoff/botdelta.toml` at commit aa82660: power from mod at tt (transistors: extracted bd_int1, schematic rest; reference sources and the decimator excluded), SNDR from the model at tt.

| mode | band | power | SNDR (model) | ENOB | Schreier FOM, SNDR + 10 log(BW/P) | Walden FOM, P / (2^ENOB 2 BW) |
|---|---|---|---|---|---|---|
| A | 10000 Hz | 39.9 uW | 78.7 dB | 12.78 | 162.7 dB | 0.28 pJ/step |
| B | 500 Hz | 4.56 uW | 82.9 dB | 13.48 | 163.3 dB | 0.40 pJ/step |

<!-- /DATASHEET FOM -->

The decimator's power was not measured. The figures of merit join a transistor power with a
model SNDR, each of the same corner.

## Curves

From the same run, by tools/datasheet_plots.py.

Output spectrum (model, at the input level of the peak SNDR), tt and the corner of the lowest peak
SNDR in each mode; the dotted line is the band edge:

![output spectra](datasheet_spectra.png)

SNDR against input level (model), every corner, with the ideal loop (c1 = 0.2, c2 = 0.4, no s(x),
no noise) dashed:

![SNDR against level](datasheet_sndr.png)

The integrators' s(x) over the corners, from the step benches the model ran (bd_int1 extracted,
bd_int2 schematic): the summing-node voltage at which each amplifier holds its output at x. A
straight line is a linear gain; the bend at the hot corners is the droop of int1_window:

![s(x) curves](datasheet_sx.png)

Model against transistors (model_match, tt): x1 at the end of each phi2 over the 256 counted cycles
of a half-scale sine, on the transistor modulator and in the model's first integrator replaying
that run's input and bitstream:

![model against transistors](datasheet_match.png)

Layout of bd_int1 (layout/bd_int1.tcl; `make plots`):

![bd_int1 layout](bd_int1_layout.png)

## Notes for integration

- The decimator takes the word straight to twice the band (ratio = OSR). Its sinc3 response,
  |sin(pi f R / fs) / (R sin(pi f / fs))|^3, is -11.8 dB at the band edge (10 kHz in Mode A, 500 Hz
  in Mode B), and quantization noise around multiples of the word rate folds into the band. The
  SNDR figures here are the modulator's, from the bitstream's spectrum over the band; they are not
  figures of the words. A system that needs the whole band flat follows bd_sinc3 with a
  compensating filter or decimates by less.
- int1_settle is unmet on the extracted bd_int1 in Mode A (0.61 % at fs_hot against 0.1 %; 0.074 %
  on the schematic), where the wiring's load slows phi2's settling (signoff/pending,
  docs/design-notes.md, bd_int1 17).
- int1_window is met at the five locked corners but fails at 1.7 V and 85 C with tt, fs and ff
  devices, outside them (21.4 and 23.8 dB in Mode A at fs and ff, docs/design-notes.md,
  Crossings), where the model still meets sndr_a and sndr_b (71.9 and 76.6 dB at worst at fs and
  ff).
- The input, references and vcm are loaded by switched capacitors; their drivers must settle CS1's
  charge within phi1 and phi2 (half a clock period).
- Not measured: reference current, PSRR, input-referred offset of the channel as a whole (the
  first amplifier's offset sigma is a row), the decimator's power.
