# botdelta datasheet

botdelta is a second-order, single-bit, switched-capacitor delta-sigma ADC channel for a SKY130
microcontroller. A differential input of +-0.8 V full scale around 0.9 V goes through two
fully differential inverter-based integrators (current-starved low-threshold inverters whose
header and footer a switched-capacitor common-mode feedback drives, so there is no bias network)
in a CIFB loop (a1 = a2 = 1, c1 = 0.2, c2 = 0.4), a StrongARM quantizer and a one-bit reference DAC,
to a bitstream; a sinc3 decimator in SystemVerilog turns the bitstream into 26-bit words.

| | Mode A (mode = 0) | Mode B (mode = 1) |
|---|---|---|
| sample clock clk | 2.56 MHz | 256 kHz |
| oversampling ratio, decimation ratio | 128 | 256 |
| signal band | 10 kHz | 500 Hz |
| word rate | 20 kS/s | 1 kS/s |
| integrators | both finger groups on | one finger group, headers narrowed |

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
modes. Source: "extracted bd_int1, schematic rest" is a transistor bench in which bd_int1 is the
netlist extracted from its drawn layout (layout/bd_int1.tcl, wiring capacitance) and the other
blocks are their SPICE netlists with estimated wire loads; "schematic" a transistor bench of
blocks other than bd_int1; "model" the Python model (model/) on block runs made at the same
corner; "RTL, Icarus" and "routed, OpenROAD" the decimator. The rows' methods are in
docs/benches.md; the open rows, their causes and attempts in signoff/pending and
docs/design-notes.md.

<!-- DATASHEET RESULTS: generated by tools/results_table.py; do not edit by hand -->
<!-- /DATASHEET RESULTS -->

### What the model's SNDR is made of

The SNDR rows come from the model, which runs the charge equations

    x1' - s1(x1') = x1 - s1(x1) + c1 (u + e1 - y + s1(x1'))
    x2' - s2(x2') = x2 - s2(x2) + c2 (x1 + e2 - y + s2(x2'))
    y = sign(x2 + osc)

on each integrator's measured s(x) table (gain, offset and curve, from its step bench), its CS/CI
ratio from charges, kT/C of CS1 and CS2, and the first amplifier's noise density, all simulated at
the row's corner. A coherent sine of 2^16 points is swept over 12 levels from -40 to -1 dBFS; the
spectrum is Hann-windowed and the noise and distortion summed over the band, DC and its leakage
left out. ngspice has no periodic noise analysis and its devices are silent in transient: the first
amplifier's noise is an estimate, from a .noise run about the held phi2 operating point, white and
flicker fitted and turned into noise a sample.

<!-- DATASHEET MODEL: generated by tools/results_table.py; do not edit by hand -->
<!-- /DATASHEET MODEL -->

### Power and figures of merit

<!-- DATASHEET FOM: generated by tools/results_table.py; do not edit by hand -->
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
- Three rows stay unmet on the extracted bd_int1 after three recorded attempts each (signoff/pending,
  docs/design-notes.md): ci1_cs1_ratio (the gain error of c1; the model takes the measured ratio),
  int1_settle (Mode A at the cold and skewed corners) and int1_window (the first amplifier's output
  window at the hot corners, where the model's SNDR on the measured s(x) shows what it costs).
- The input, references and vcm are loaded by switched capacitors; their drivers must settle CS1's
  charge within phi1 and phi2 (half a clock period).
- Not measured: reference current, PSRR, input-referred offset of the channel as a whole (the
  first amplifier's offset sigma is a row), the decimator's power.
