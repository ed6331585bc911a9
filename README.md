# botdelta

botdelta is a second-order, single-bit, switched-capacitor delta-sigma ADC channel for a SKY130
microcontroller. Two fully differential integrators, each a pair of current-starved
low-threshold inverters whose header and footer gates an integrating switched-capacitor
common-mode feedback drives (no bias network), form a CIFB loop (a1 = a2 = 1, c1 = 0.2,
c2 = 0.4) with a StrongARM quantizer, a one-bit reference DAC and a two-phase non-overlapping
clock generator. Mode A samples at 2.56 MHz (OSR 128, 10 kHz band); Mode B samples at 256 kHz
(OSR 256, 500 Hz band) with the integrators narrowed by the mode pin. References 1.3 V and 0.5 V
give +-0.8 V differential full scale around a 0.9 V common mode; supply 1.7 to 1.9 V, -40 to
85 C. A sinc3 decimator in SystemVerilog (ratio 128 or 256) follows; it and the Python model
are later parts (signoff/pending).

## Block diagram

```
 inp --1k--+                                 vrefp vrefn
 inn --1k--+                                    |    |
           v                                    v    v
      +---------+  x1p/n  +---------+  x2p/n  +-------+  bs, bsb +--------+
      | bd_int1 |-------->| bd_int2 |-------->|bd_cmp |--------->| bd_dac |
      | CS1 1p  |         | CS2 .2p |         |StrongA|          | 2 muxes|
      | CI1 5p  |         | CI2 .5p |         |+ SR   |---> bs   +--------+
      +---------+         +---------+         +-------+            | d1p/n, d2p/n
        ^  ^  ^             ^  ^  ^              ^                 | (CS bottom plates
        |  |  +-- d1p/n ----|--|--+-- d2p/n -----|-----------------+  in phi2)
 vcm ---+  +-- mode --------+  +-- mode          | p1
 clk ------------------------------------| bd_clkgen |-- p1 p1b p1d p1db p2 p2b p2d p2db -> all
```

| block | file | what it is |
|---|---|---|
| bd_int1 | cells/bd_int1.spice | first integrator: CS1 1 pF, CI1 5 pF (0.5 pF MIM units), lvt inverters at L = 8 and 12 um, two finger groups (Mode B keeps one), integrating SC-CMFB with an auto-zeroed reference integrator |
| bd_int2 | cells/bd_int2.spice | second integrator: CS2 0.2 pF, CI2 0.5 pF (0.1 pF units), same topology |
| bd_cmp | cells/bd_cmp.spice | StrongARM latch and NAND SR latch; bs = 1 when x2p > x2n |
| bd_dac | cells/bd_dac.spice | one-bit reference DAC: TG muxes d1p = bs ? vrefp : vrefn, d1n the other; d2p/d2n the same |
| bd_clkgen | cells/bd_clkgen.spice | cross-coupled NOR non-overlap generator with delayed bottom-plate phases |
| bd_mod | top/bd_mod.spice | the modulator: the five blocks and estimated wire loads |

## Results

RESULTS_TABLE

## Two commands for a fresh machine

```
make run     # the main job: the modulator at typical, both modes, xin = -0.5 and +0.5
make test    # every configuration in signoff/ through `signoff run`, whole; then signoff/pending
```

`make run` prints ones_err, power_uw and the output common modes of both integrators
(int1_vocm_mv, int2_vocm_mv) for each mode and input. `make test` is what CI (.ci/run) calls;
`make install` (called by CI) installs what the project uses.

## Tools the project needs

- `signoff`, the project's sign-off command (on this machine's PATH; `signoff help`). It judges
  every row of the specification at the corners the locked limits give. Its last line is the
  verdict, and only SIGNOFF PASS is signed off: SIGNOFF OPEN means that all that failed is on the
  pending list, signoff/pending.
- ngspice (45), the SKY130 kit under PDK_ROOT (sky130A, sky130_fd_pr models), GNU make; `patch`
  and `rsync` from Debian (tools/install.sh installs them where missing).

## Layout of the project

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE with the reason for each size |
| top/ | bd_mod, the modulator |
| benches/ | plain ngspice decks, one a bench; each prints its figures as `name = value` |
| signoff/ | botdelta.toml (benches, cells, own rows, faults), the locked botdelta.limits.toml (copied from the lock, never edited here), pending |
| tests/faults/ | planted faults: patches that signoff applies to a copy (deliberate test bugs) |
| docs/ | design-notes.md (design failures, cause and fix), review.md (the design review's findings and what guards each) |
| tools/ | install.sh |
