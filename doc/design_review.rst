botdelta design review table
============================

The findings of the design reviews of botdelta are R1 to R7 from the review of the plan, S1 and
S2 from the second review of the plan, C1 to C11 from the review of the first landing, E1 to E8
from the review of the third landing, D1 to D6 from the review of the first-integrator change
(the first integrator on a level-shifted PMOS gate), G1 to G3 from the review of the fourth landing
and W1 to W5 from the review of the wire-load and drawing plan. Each row gives the failing case, its
severity, the fix as built (or the reason for none) and the test or run that covers it. Status is
that of the run named in the README's results table (the clean-clone CI run at aa82660) where a
row names that run; a row that names the run at c9a192a gives that earlier run's figure, on the
cell of the third landing, and was not restated. Rows still missed
stand in signoff/pending with their best figures. Where a fix came after that run, the status
says so.

Severity: high (a figure of the specification is wrong or unmet), medium (a figure is at risk at
some corner or mode), low (a bench or a margin, no figure yet affected).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 30 22 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - R1
     - Mode A peak-SNDR sweep at -6 to -2 dBFS: x1 carries the input (+-0.37 V a side), and the
       first amplifier's gain droop is unshaped distortion
     - high
     - bd_int1's inverter devices at long L, header and footer dropping little; Mode B switches
       off a whole finger group so current density holds; int1_step prints the s(x) table
     - own row int1_window (gain_min_db >= 40 dB over +-0.37 V a side); the model's rows sndr_a,
       sndr_b and sndr_a_stretch, run on the measured s(x) at every corner
     - open: int1_window 9.5 dB at fs_hot, extracted (pending); what the droop costs: sndr_a 72.8
       dB and sndr_b 77.5 dB at fs_hot, met (CI run at c9a192a)
   * - R2
     - phi2 start at xin = +0.5 against y = -1: the summing node jumps 0.36 V and the pair slews
       on the whole tail current
     - high
     - tail current for 8 uA (Mode A) and 0.8 uA (Mode B) at the weakest corner
     - own row int1_settle (charge left unsettled, read after the following phi1, <= 0.1 %)
     - open: int1_settle 0.61 % at fs_hot, Mode A, extracted, CI run at aa82660 (pending; 0.074 % on
       the schematic)
   * - R3
     - the modulator at ss_cold: a level-shifting CMFB leaves int1's output CM near 0.66 V and
       CS2 pumps int2 into a rail
     - high
     - each CMFB integrates its error (S1)
     - own rows int1_vocm, int2_vocm (<= 30 mV in the running modulator)
     - met: int1_vocm 20.7 mV and int2_vocm 19.2 mV at worst (CI run at c9a192a)
   * - R4
     - int1_start and int1_offset at ss_cold: closing the block on itself makes its CM loop
       positive; settle figures measured against the run's own end pass a dead block
     - high
     - DM closed by E-sources; absolute targets (CM within 30 mV, DM within 1 mV of its end and
       20 mV of zero; 9999 when missed); the modulator counts after a ramp and 64 cycles
     - locked rows int1_startup, int2_startup, int1_offset, ones_density
     - guarded: all four met at every corner (CI run at c9a192a)
   * - R5
     - sf at 1.7 V, -40 C and fs at 1.9 V, 85 C: the skewed corners move the lvt PMOS by 0.15 V
       against the NMOS
     - high
     - sf_cold and fs_hot among the five locked corners
     - every transistor row at the five corners in CI
     - guarded
   * - R6
     - int_loop and .noise at any corner: the operating point of an AC analysis is set by gmin
       and leakage on floating nodes
     - high
     - clocked transient, vctl and CI voltages held, op checked within 5 mV, then the loop gain
     - locked rows int1_pm, int2_pm (the benches fail on a moved operating point)
     - guarded: int1_pm and int2_pm met at every corner (CI run at c9a192a)
   * - R7
     - ci1_cs1_ratio from the integrator's transfer reads 5 (1 + 1.2/A), 0.6 % at 46 dB
     - high
     - int1_ratio measures charges with sp and sn held at vcm, on the extracted block
     - locked row ci1_cs1_ratio (int1_ratio.err_pct)
     - fixed: 0.020 to 0.036 % at every corner, extracted, on the level-shifted PMOS gate (CI run at
       aa82660)
   * - S1
     - refresh capacitors that dump onto a fixed reference only share charge: the CMFB cannot
       integrate its error
     - high
     - the dump reference Y is the output of an auto-zeroed SC integrator of (vout,cm - vcm)
     - int1_vocm, int2_vocm; int1_start, int2_start
     - fixed: int1_vocm and int2_vocm met at every corner (CI run at c9a192a)
   * - S2
     - Mode B leaves a tenth of the input device on, so the offset sigma grows by sqrt(10)
     - medium
     - the finger group left on in Mode B keeps >= 10 um2 of gate area per input NMOS
     - locked row int1_offset at mode 1 (30 samples)
     - guarded (int1_offset on the extracted block)
   * - C1
     - the modulator at sf_cold, Mode A: int1 draws 1.7 uA, the s(x) table records settling
       error
     - high
     - PMOS sized for R2's floor at ss_cold and sf_cold with the header nearly on; header and
       footer starve it at tt and the hot corners
     - int1_gain, int2_gain, int1_settle at every corner
     - fixed: int1_gain and int2_gain met at every corner; int1_settle open (CI run at aa82660)
   * - C2
     - the modulator at fs_hot, Mode B: int1's CMFB out of range, int2's vctl kicked 0.3 V a
       cycle by leakage of the off mode switches
     - high
     - mode switches off vctl in both integrators: group 2 is cut by switches in series with its header and footer; bd_int1's CMFB inverter made regular-Vt so its trip point follows vctl
     - int1_vocm, int2_vocm, int1_startup, int2_startup at ff_hot and fs_hot, Mode B
     - fixed: all four met at ff_hot and fs_hot, both modes (CI run at c9a192a)
   * - C3
     - any hot-corner bench: 243 of 255 MOS had no junction areas, so no junction capacitance
       or leakage
     - high
     - AD, AS, PD and PS on every MOS of every cell (0.29 um of diffusion beyond the gate)
     - every bench; a grep of cells/ for MOS lines without AD= finds none
     - fixed
   * - C4
     - int1_step at fs_hot, Mode B: one inverter stage cannot hold its gain over +-0.37 V a side
       when the NMOS leaves saturation below vcm - Vth,n
     - medium
     - none by sizing alone; attempts recorded in docs/design-notes.md; the model's SNDR on the
       measured s(x) decides what the droop costs
     - own row int1_window; sndr_a, sndr_b on the measured s(x) at every corner
     - open: three attempts recorded (pending); sndr_a and sndr_b met at every corner, lowest at
       ff_hot and fs_hot (72.4 dB at ff_hot, Mode A; 77.5 dB at fs_hot, Mode B; CI run at c9a192a)
   * - C5
     - int1_start, int2_start, int1_offset, mod: references and vcm present while vdd is 0 V
       forward-bias the n-wells and pre-charge the nodes
     - high
     - references, vcm, DAC levels and input follow the supply ramp; vlate = 1 brings vcm 5
       cycles after the supply
     - int1_startup, int2_startup; own rows int1_startup_late, int2_startup_late
     - guarded: all four met at every corner (CI run at c9a192a)
   * - C6
     - int1_start with inp and inn crossed: the symmetric DM stays 0, so a DM-unstable cell
       passes
     - high
     - a 50 mV kick a side in cycles 16 to 20; 9999 when the kick moved the DM by less than
       20 mV or the DM ends more than 20 mV from zero
     - int1_startup, int2_startup
     - guarded: inp and inn crossed in a copy of bd_int1 gives 9999
   * - C7
     - int1_settle at tt, Mode A: read at phi2's end (1.67 %), not where int2 samples (0.23 %);
       the CS2 stand-in reset to vcm
     - medium
     - the change is read at the end of the following phi1; a real bd_int2 loads each copy, its
       CS2 taking the DAC level in phi2
     - own row int1_settle
     - guarded: the row runs at every corner, both modes; open at 0.61 % (CI run at aa82660)
   * - C8
     - cmp with a comparator that toggles every clock: every small decision reverses the last
     - medium
     - same-sign pairs (a 1 mV input after 0.54 V of the same sign); q checked again 2 ns before
       the next evaluation
     - own row cmp_resolution
     - guarded (by the stimulus; a toggling comparator was not simulated)
   * - C9
     - a weak p2b driver 3.5 ns late at ff_hot shorts sp to vcm while clk_gap reads 3.33 ns
     - medium
     - gap from the last line of the closing phase to the first line of the opening phase, over
       p, pb, pd, pdb; delays on both complements
     - own rows clk_gap, clk_bp_delay_min, clk_bp_delay_max
     - guarded: a p2b driver cut to W 0.42, L 1.5 gives gap_min_ns -2.63 at ff_hot
   * - C10
     - mod at every corner: 819 of 5100 decisions went against the sign of x2
     - high
     - mod forces time points every 200 ps across p1's rise and stops a run whose p1 rises
       outside them (reltol 1e-3 alone let the step decide), and counts wrong decisions
     - own row mod_decisions (wrong_decisions = 0 at every corner, both modes, both inputs)
     - fixed: mod_decisions 0 at every corner, both modes, both inputs, on the forced time points (CI run at c9a192a)
   * - C11
     - every change of bs: the NAND SR latch passes through q = qb = 1, every PMOS of the DAC
       muxes is on and vrefp shorts to vrefn
     - medium
     - a PMOS alone on vrefp and an NMOS alone on vrefn with one gate: q = qb = 1 turns on vrefp's devices only
     - own row dac_short (dac.short_ua <= 1 uA, y and yb tied and swept); dac_settle
     - fixed: dac_short 0.21 uA and dac_settle 41.4 ns at worst (CI run at c9a192a)
   * - E1
     - the int1_offset deck on a stand-in of gain 0 prints vos_mv = 0.0 and exits 0, since it
       never checks that the kick moved the differential output, so a dead block passes with
       sigma 0
     - medium
     - the deck refuses a block whose differential output did not move at the kick
     - benches/int1_offset.sp refuses such a block. Short tests in tests/test_benches.py: known
       offsets of +3 and -3 mV read within 0.1 mV, a dead block, a garbled input
     - fixed: the short tests pass, and int1_offset on the extracted block kicked its output and
       met the row, 1.52 mV in Mode B (CI run at c9a192a)
   * - E2
     - the planted fault int2_group2_pmos_short. Its ramp reached 0.19 V a side while x2 peaks
       at 0.54 to 0.60 of full scale, so sndr_a = 63.9 dB rested partly on a straight-line
       extension of s(x)
     - medium
     - the model refuses a level where x1 or x2 leave the measured s(x) reach, prints the
       reach and names the refused levels. int2_step drives the output low, ramps it, then pushes
       it high, so that a leaky amplifier still covers about +-0.3 V a side (a raised constant
       input alone could not, docs/design-notes.md, Benches 19)
     - the refusal in model/sndr.py and model/integrator.py, with tests in tests/test_model.py
       (Reach); int2_step's stand-in test of a leaky amplifier in tests/test_decks.py; the fault
       caught by a computed figure, sndr_a 64.1 dB at fs_hot (Benches 23)
     - fixed: the tests pass. The fault int2_group2_pmos_short was caught, sndr_a 64.07 dB at
       fs_hot, Mode A (CI run at c9a192a); it is retired since (G1), and the refusal stays
   * - E3
     - int1_offset, int1_settle, int1_ratio, the model's int2_ratio deck, clk, cmp, dac and
       mod_sine had no stand-in test. The decks that pick a worst had no test of unequal values
       in both orders, and the ratio decks take abs() of the charges, so nothing pinned sign or
       pairing
     - low
     - a known answer tight enough to catch a factor of 2 or a swapped sign or edge, unequal
       values in both orders where a worst is taken, and a missing or garbled input that fails,
       for each deck
     - short tests of int1_settle, int1_ratio, int2_ratio, clk, cmp, dac, mod_sine and
       int1_offset (tests/test_benches.py, tests/test_match.py), and a known-answer test of the
       noise-free loop (tests/test_loop.py)
     - fixed: 194 short tests pass, none listed as a miss (CI run at c9a192a)
   * - E4
     - fs and ff at 1.7 V, 85 C, where int1's window reads 5.9 and 13.9 dB against 9.5 and 18.7
       dB at the locked hot corners, while the SNDR rows run at the five locked corners only
     - medium
     - the model at the two hot 1.7 V crossings, both modes, as a make target whose results are
       recorded, failures too
     - ``make crossings``, with its results in docs/design-notes.md, Crossings
     - fixed: ``make crossings`` on the tree of c9a192a (outside CI): 73.3 and 78.8 dB at ff, 75.8
       dB at fs, Mode B; at fs, 1.7 V, Mode A the model gives no figure and the target fails, since
       int1_step's ramp stops at 0.369 V a side (int1_window's open row)
   * - E5
     - int1_window 9.5 dB at fs_hot, int1_settle 0.43 % at ss_cold, Mode A, and ci1_cs1_ratio
       0.61 % at tt and 1.08 % at fs_hot share one cause. The PMOS gate on the summing node sets
       the output's ceiling at vsum + abs(Vth,p), and the PMOS sized for sf_cold's current loads the
       summing node with 1 to 2 times CS1 and adds its drain-gate capacitance across CI1
     - high
     - the first integrator on a level-shifted PMOS gate: each half's PMOS gates on their own node
       gp, coupled to the summing node by Cls (1 pF), with a battery Cb (0.5 pF) charged from the
       CMFB reference's y and vcm in phi1 and placed across Cls in phi2; the PMOS at W 8 L 4 a
       finger, half the old gate area (docs/design-notes.md, bd_int1 items 14 to 16)
     - int1_window, int1_settle and ci1_cs1_ratio at every corner, both modes, on the extracted
       block; int1_drop's sweep of the header's drop; ``make crossings``
     - fixed: int1_window 40.5 dB and ci1_cs1_ratio 0.036 % at worst, met at every corner; int1_settle
       0.61 % at fs_hot, Mode A, still open on the extracted block (pending; 0.074 % on the schematic)
       (CI run at aa82660)
   * - E6
     - the extracted bd_int1. Group 2's five fingers a half run ABBAABBAAB (centroid 0.2 pitch
       off), group 1's pair sits A|B about 19 um apart, and the halves are not mirrored (sp to
       vdd 93.3 fF against sn to vdd 82.6 fF), about 0.13 % of feedback-factor imbalance that
       turns common-mode noise on vctl and vdd into differential
     - medium
     - the redrawn block: the n half the mirror of the p half, stubs and tracks included; six
       group-2 fingers a half in a common-centroid row with group 1's finger beside the centre
     - the halves' extracted parasitics compared in docs/design-notes.md (bd_int1 layout, the
       redraw); ``signoff run signoff/bd_int1.toml`` (DRC, LVS, the layout fault)
     - fixed: sp to vdd 70.87 / 71.00 fF, outp 82.05 / 83.21 fF; matched nets within 1.9 % to a
       supply and within 0.25 fF to each other
   * - E7
     - the README and the datasheet said "low-threshold inverters" and "pseudo-differential",
       while bd_int1's inverter NMOS and headers are regular-Vt and each header and footer is
       shared by the halves. The departure and its reason stood only in a design note, and design
       note 1 gave group 1 at L 12 against 16.8 in the netlist
     - low
     - the README and the datasheet describe the cells as built, the table below records each
       departure from the specification's description, and design note 1 gives the lengths as
       built
     - the README, the datasheet and this file (Departures from the specification's circuit)
     - fixed (the documents at c9a192a)
   * - E8
     - the clean-clone CI at the landing took 6267 s, and the review's clean-clone run 7508 s
       with other simulations on the machine, past the 7200 s at which a landing is refused. The
       20 mod runs took about 25 minutes each with eight at once
     - high
     - the mod bench (and mod_sine) at reltol 1e-3 with time points forced across p1's rise and
       a guard that stops a run whose p1 rises outside them, gear integration (trapezoidal left
       int2's output CM 7.8 mV off at ff_hot), KLU; the model's block runs side by side, and
       model_match counting from cycle 52
     - the mod bench's numerical setting compared with the old setting at every corner, both
       modes and both inputs (docs/design-notes.md, Benches 24); the guard's stand-in tests in
       tests/test_decks.py and tests/test_match.py; the CI wall time in the README
     - fixed: the clean-clone CI at c9a192a took 1961 s (6267 s at 9908eb4), with every row met
       before still met and the three pending rows alone missed
   * - D1
     - int1_start and mod at every corner, with the PMOS gate's battery charged from vctl and the
       header removed. The footer alone has under 1 % of gm_n of control, so every common-mode
       correction reaches the amplifier one phi2 later through the batteries, with per-cycle
       poles at 1.02 to 1.03 against 0.90 for the cell as built
     - high
     - the header and footer stay on vctl and act within the phase through the coupling
       capacitors. With the header kept, a battery charged from the vctl node still dragged the
       CMFB back every phi1 (int1_startup_late 84 cycles at tt), so the battery takes its charge
       from y, the CMFB reference integrator's output, which equals vctl within about 2 mV in the
       settled loop (docs/design-notes.md, bd_int1 item 15)
     - int1_startup and int1_startup_late at every corner, both modes; mod
     - fixed: int1_startup 40 cycles and int1_startup_late 38 to 51 at every corner (CI run at
       aa82660)
   * - D2
     - int1_start and mod at any corner, with the level's hold node at 0 V. The battery charges to
       -0.9 V, the PMOS goes into triode and the integrator's gain falls near 0.3, and recovery
       takes about 70 cycles against the 64 allowed
     - high
     - the level comes from y, which the CMFB reference drives from the supply ramp on; an empty
       battery gives gp = vsum, the bias of the cell of the third landing. int1_start starts with
       Cls and Cb empty and prints level_cycles and level_mv, with vcm late too. With vcm late
       the level reaches 1.11 V at cycle 21 (D2's bound of about -0.1 to +0.45 V is not held
       there) and settles by cycle 53; the start-up rows are met
     - int1_startup, int1_startup_late (level_cycles and level_mv printed beside them)
     - fixed: int1_startup_late 51 cycles at worst (CI run at aa82660)
   * - D3
     - int1_window at the window's top (1.27 V), where the PMOS keeps 0.30 to 0.38 V of Vsd. The
       expected figures rested on a PMOS at L 2, where design note 1 recorded about 35 dB for lvt
       devices
     - medium
     - L 4: group 2 six fingers of W 8 a half (48 um), group 1 one finger of W 8
     - int1_window at every corner, both modes, extracted; int1_step at the four crossings
     - fixed: int1_window 40.5 dB at worst, sf_cold, Mode A (CI run at aa82660); 21.4 to 27.4 dB at the
       hot 1.7 V crossings (pending, own key)
   * - D4
     - int1_loop and the model's .noise at every corner. gp has no DC path, so gmin and leakage set
       it in the operating point, the held point moves far past 5 mV, and int1_pm and the noise
       density are lost. The battery's sampled noise, 0.9 to 2.2 times CS1's kT/C, is invisible
       to .noise
     - high
     - each summing-node to gp voltage is held at its transient value through 1 GOhm inside the
       5 mV check; the junction leakage of a few pA at the hot corners is taken out of each hold
       in one pass (hold_corr_mv printed; over 20 mV refused). The model adds the battery's noise,
       alpha_p^2 kT (2/Cb + 1/(Cls + Cgs)) a half, with alpha_p from int1_loop's held point at 0.1
       Hz and Cb, Cls and Cgs from a charge deck (model/decks/int1_battery.sp)
     - int1_pm at every corner; the model's noise_battery_uv; the stand-in tests of int1_loop
       (gate holds, gate leakage, unheld gates) and of the battery's variance
     - fixed: int1_pm 83.4 deg at worst, every corner; the model's battery noise 12 to 13 uV in Mode A
       (CI run at aa82660)
   * - D5
     - int1_ratio with gp floating. A single step sees the PMOS's drain-gate capacitance scaled by
       the level-shift divider, while in band the loop sees all of it
     - high
     - int1_ratio holds gp - sp at vctl - vcm, with vctl held at the balance that a DC sweep in the
       deck finds first, so the PMOS sits at its operating point; the drain-gate charge is read on
       the gp holds (cgd_ff) and a missing one refused
     - ci1_cs1_ratio at every corner, extracted; the stand-in tests of int1_ratio
     - fixed: ci1_cs1_ratio 0.020 to 0.036 % (CI run at aa82660)
   * - D6
     - a level source of capacitors and switches alone settles the header's drop at a fixed mix
       of node voltages, not at a target. The simplest source, vb = vctl, leaves the header about
       0.21 V of drop at fs_hot and about 7 % of its authority on the lagged path
     - medium
     - vb = vctl, chosen by int1_drop's DC sweep: the header keeps 0.21 to 0.28 V (three to four
       times its vdsat) at every corner and at the hot 1.7 V and cold 1.9 V crossings, and the PMOS
       stays saturated to 1.27 V of output everywhere but fs at 1.7 V, 85 C, Mode A (1.266 V); the
       level is taken from y, vctl's value in the CMFB reference (D1)
     - ``signoff sim signoff/botdelta.toml int1_drop --corner C --schematic`` at each corner and
       crossing (docs/design-notes.md, bd_int1 item 14)
     - fixed (design runs on the cell of 808e013)
   * - G1
     - the fault run of the fourth landing's CI: int2_group2_pmos_short read sndr_a 64.07 dB at
       fs_hot alone, because of the first integrator's window; a lifted fs_hot and a drawn bd_int2
       would leave it uncaught
     - high
     - the fault is replaced (W3, W4): dac_int1_mux_tenfold_length, bd_dac's int1 mux drawn at
       L 1.5 for 0.15, fails model_match at tt for its own reason. With the new first integrator
       the old patch read sndr_a 70.5 dB at fs_hot (limit 66), and it is retired in the same change
     - the faults check of ``signoff run signoff/botdelta.toml`` (fails = "spec:model_match")
     - fixed: the faults check passed, 3 of 3 caught (CI run at aa82660); model_match 27.67 % with
       the patch at tt, Mode A (signoff sim on a patched copy)
   * - G2
     - signoff/pending's wire_loads: the phase lines, bs and bsb and the insides of bd_cmp, bd_dac
       and bd_clkgen carry no wire load; clk_bp_delay_min reads 0.55 ns at ff_hot against 0.5 ns
     - medium
     - a floorplan and wire-load capacitors on every undrawn net (plan, "Floorplan and wire
       loads")
     - none yet
     - open: not built (signoff/pending, wire_loads)
   * - G3
     - the spec runs took about 11,400 CPU-seconds, about 100 minutes on 2 cores; int1_settle
       alone 2,537 s
     - medium
     - int1_settle made cheaper and the spec run's CPU seconds printed by CI
     - none yet
     - open: not built
   * - W1
     - the clock rows are judged in the clk bench on a flat 60 fF a line, which the modulator's
       wire loads never reach
     - medium
     - one wire-load subcircuit that bd_mod and the clk and dac benches instantiate
     - none yet
     - open: not built (wire_loads)
   * - W2
     - the wire loads can push p1's rise out of mod's forced window
     - medium
     - p1's rise measured on the loaded modulator before the rows, the window moved with it
     - mod's guard, which stops a run whose p1 rises outside the window
     - open: not built (wire_loads)
   * - W3
     - a slip that makes model_match's open-loop replay leave int1's table gave an error and no
       figure, counted as a crash and not a catch
     - high
     - model_match prints err_pct = 100 with replay_left_table = 1, the cycle, and the error on the
       cycles before, when the replay leaves the table while the transistor x1 stays inside; a
       transistor x1 outside it stays an error
     - tests/test_match.py (Score: a known answer, a replay that leaves at cycle 3, a transistor
       x1 past the reach, garbled inputs)
     - fixed: the short tests pass (CI run at aa82660)
   * - W4
     - a slip in a drawn block reaches both sides of model_match, and a slip in bd_int2 moves no
       model row by the 13 dB needed
     - high
     - the fault in bd_dac, which only the modulator simulates among the model's inputs and which
       stays schematic. Its figure was estimated by hand first: 14 % at tt, Mode A; measured
       27.7 % (docs/design-notes.md, Benches 34)
     - the faults check (model_match at tt)
     - fixed: caught in the CI run at aa82660
   * - W5
     - drawing bd_int2 before the new fault lands kills the old one
     - medium
     - the old patch is retired in the same change as the new fault lands; bd_int2 is not drawn
     - signoff/botdelta.toml's [[fault]] entries
     - fixed (no bd_int2 layout key yet)

Departures from the specification's circuit
-------------------------------------------

The specification ("The channel") and the plan (botdelta architecture, "Blocks, ports and
budgets", "Timing and loop equations") describe the circuit. The cells as built depart from that description where the table
below says. Each row gives the reason, from the design notes (docs/design-notes.md, by block and
item) or a finding above, and the run that supports it. Where no kept run supports a figure, the
row says so.

.. list-table::
   :header-rows: 1
   :widths: 12 20 24 24 20

   * - Departure
     - Specification or plan
     - As built
     - Reason
     - Supporting run
   * - bd_int1's inverter NMOS are regular-Vt
     - Each integrator is built from nfet_01v8_lvt and pfet_01v8_lvt inverters at long length
       (specification). The input NMOS is near L = 2 um, W = 10 um, with W x L >= 20 um2 (plan).
     - nfet_01v8, W 1, L 16.8 in group 1 and W 3, L 8 in group 2. The inverter PMOS are
       pfet_01v8_lvt at L 4, as specified.
     - C1. The all-lvt first cut starved at the cold corners (1.76 uA at sf_cold, Mode A,
       against R2's floor of 8 uA, bd_int1 5). A regular-Vt NMOS at Vgs = vcm sets the current
       within about 1.5 times over the corners (bd_int1 8). At L 2 the lvt devices were
       DIBL-limited near 35 dB (bd_int1 1). Group 1's 16.8 um2 is set for Mode B's offset and is
       below the plan's 20 um2.
     - The starved cell is in the run at 48ff9a3 (int1_settle 91.2 % at sf_cold, Mode A). The
       1.5 times came from a diagnostic DC deck that is not kept, and the L 2 figure from a hand
       sweep that is not kept. The kept record is int1_step's idd_ua at the five corners (commit
       7f438aa, bd_int1 8), 8.15 to 22.6 uA in Mode A and 1.52 to 2.59 uA in Mode B for the
       whole block, a spread of 2.8 and 1.7 times. The CI run at c9a192a meets int1_gain (45.0
       dB at worst) and int1_offset (1.52 mV in Mode B) and misses int1_settle (0.43 %).
   * - bd_int1's inverter PMOS take the summing node's signal through a level shift
     - Each integrator is built from inverters (specification); the inverters of bd_int1 sit
       between a header and a footer, both gates on the summing node (plan, "Blocks, ports and
       budgets").
     - Each half's PMOS gates are on their own node gp, coupled to the summing node by Cls (1 pF)
       and held at y - vcm above it by a battery Cb (0.5 pF) that is charged in phi1 and placed
       across Cls in phi2. No bias network is added: y is the CMFB reference's output.
     - E5. With its gate on the summing node the PMOS left saturation above about 1.2 V of output
       at the hot corners (int1_window 9.5 dB at fs_hot). The plan's section "First integrator,
       level-shifted PMOS gate" gives the change, reviewed in D1 to D6.
     - The CI run named in the README (int1_window, int1_settle and ci1_cs1_ratio at every
       corner); int1_drop's sweep (docs/design-notes.md, bd_int1 item 14).
   * - bd_int1's headers are regular-Vt, and its footers are on vctl too
     - Low-threshold inverters are current-starved by header devices whose gates the CMFB
       drives (specification).
     - Headers pfet_01v8, W 5.6, L 0.25 (group 1) and two fingers of W 18 (group 2). Footers
       nfet_01v8_lvt at L 0.5 on the same vctl.
     - The cell's comment gives the regular-Vt header as keeping vctl within 0.55 to 1.3 V. A
       regular-Vt header alone could not hold the common mode at sf_cold (vocm 642 and 387 mV in
       int1_step), so the lvt footer gives the authority upward (bd_int1 8).
     - None is kept. The vctl range names no run, and the header-only int1_step was run on an
       intermediate cell that was not committed. The CI run at c9a192a meets int1_vocm (20.7 mV
       at worst), int1_startup and int1_pm at every corner.
   * - the halves share each header and footer
     - Pseudo-differential inverters (specification). Two lvt inverters between a shared PMOS
       header and NMOS footer (plan).
     - In each finger group of both integrators, one header and one footer carry both halves
       (nodes h1, f1, h2, f2). Each group is a complementary differential pair with tail
       devices.
     - The plan's integrator, whose slewing budget (R2) takes a side's peak current as the whole
       tail current. Neither the plan nor the design notes give another reason.
     - None compares the cell with a pseudo-differential one. The CI run at c9a192a meets
       int1_vocm, int2_vocm, int1_startup, int2_startup, int1_pm and int2_pm at every corner.
   * - bd_int2 keeps the specified flavours, unlike bd_int1
     - lvt inverters (specification). bd_int2 has bd_int1's topology (plan).
     - lvt inverters (NMOS L 6, PMOS L 4) and lvt headers and footers at long L (W 0.42, L 12
       in group 1 and L 1 in group 2). The CMFB's reference inverter has a regular-Vt PMOS at
       L 12 and an lvt NMOS at L 16.
     - int2's C1. Regular-Vt headers and footers at low overdrive set int2's current at the cold
       corners, with a tt to ss_cold ratio near 10. lvt devices at long L bring it to about 3.9
       (bd_int2 4).
     - The ratio near 10 came from a diagnostic DC deck that is not kept. The 3.9 is int2_step's
       idd_ua (3.40 uA at tt, 0.88 uA at ss_cold, Mode A), and int2_step at ss_cold, Mode A rose
       from 29.0 to 42.8 dB (``signoff sim`` on the cells committed in 57efbe2, bd_int2 table).
       The CI run at c9a192a meets int2_gain (42.2 dB at worst).
   * - Mode B cuts a finger group rather than narrowing the headers
     - In Mode B the mode pin narrows the headers (specification). Mode 1 switches off fingers
       of header, footer and inverters together (plan).
     - A PMOS above group 2's header and an NMOS below its footer turn off (bd_int1 XM2H, XM2F,
       bd_int2 XGH, XGF), and transmission gates between group 2's drains and the outputs open.
       No mode switch touches vctl. In bd_int1 the mode pin also turns off the second finger of
       the CMFB's reference inverter.
     - R1 (current density and window hold in Mode B). C2, since mode switches on vctl leaked
       about 8.4 nA at 85 C onto a node that the refresh capacitors restore once a cycle (bd_int2
       2, bd_int1 9). The off fingers loaded the outputs (bd_int1 2). The reference inverter's
       first finger did not settle Y within Mode A's phi1 (bd_int1 3).
     - The leakage is in the run at 48ff9a3 (int2_start 9999 at ff_hot and fs_hot, Mode B, and
       int2_vocm 108 mV at ff_hot, Mode B). With the fix, int2_vocm reads 5.5 mV there
       (``signoff sim`` on the cells committed in 57efbe2) and int1_vocm at most 11.3 mV
       (``signoff sim --schematic`` on the cell of 573a0e1). The CI run at c9a192a meets both
       vocm rows and both start-up rows at ff_hot and fs_hot in both modes. The output gates'
       2 kOhm and 12 mV are a hand estimate, not simulated alone, and the 13 mV that called for
       the second reference finger came from a first-cut run that is not kept.
   * - the CMFB integrates against an auto-zeroed inverter
     - A switched-capacitor common-mode feedback drives the header gates (specification).
       Refresh capacitors sample vout,cm - vcm and dump it onto the gate node every cycle, with
       coupling capacitors from the outputs (plan, R3).
     - Coupling capacitors from outp and outn to vctl. Refresh capacitors charged between vcm
       and a reference Y in phi1 and placed between the outputs and vctl in phi2. Y is the
       output of an auto-zeroed switched-capacitor integrator of the output common-mode error
       built on one inverter, in bd_int1 regular-Vt with a Mode A finger whose NMOS is W 1, L 2.
     - S1, since refresh capacitors that dump onto a fixed reference only share charge. The
       regular-Vt inverter trips near the vctl that the header needs (bd_int1 9). The NMOS at
       W 1, L 2 lets Y settle within phi1 at ss_cold on the extracted block (bd_int1 13). The
       inverter is biased by its own auto-zero switch, so no bias network is added, but it draws
       current (2.9 uA at tt in Mode A in bd_int1, from the cell's comment).
     - The CI run at c9a192a meets int1_vocm (20.7 mV) and int2_vocm (19.2 mV) at every corner
       in both modes. The W 1, L 2 choice rests on ``signoff sim ... int1_start`` at each corner
       on the cell of 21bdc98 (40 to 51 cycles, 4.3 to 20.0 mV) and the CI run at 21bdc98. The
       sweep behind it was made on copies that are not kept, and no run names the 2.9 uA.
   * - the DAC's muxes are single devices
     - The switches are transmission gates (specification). One TG mux pair per integrator
       (plan).
     - d1p, d1n, d2p and d2n each take a PMOS alone from vrefp and an NMOS alone from vrefn, on
       one gate.
     - C11. The NAND SR latch passes through q = qb = 1, and with TG muxes every PMOS then
       conducts from vrefp into vrefn.
     - The dac bench read 277 to 758 uA from vrefp into vrefn on the TG muxes and 0.21 uA on
       the cell as built (bd_dac 1, ``signoff sim`` on the cells committed in 57efbe2). The CI
       run at c9a192a gives dac_short 0.21 uA and dac_settle 41.4 ns at worst.
   * - wire loads are ideal capacitors, and some nets carry none
     - All capacitors are cap_mim_m3_1, and schematics are simulated with junction areas and
       estimated wire loads (specification).
     - Every designed capacitor is cap_mim_m3_1. The estimated wire loads are ideal capacitors,
       10 to 30 fF on x1, x2, d1 and d2 in bd_mod and 2 to 80 fF on bd_int2's nodes, including
       10 % of each MIM unit as its bottom plate. bd_int1 carries none, since every bench
       simulates it extracted. bd_cmp, bd_dac and bd_clkgen carry none inside, and bd_mod none
       on the phase lines, bs or bsb.
     - Only bd_int1 is drawn. The kit has no device for wiring, and its MIM model has no
       bottom-plate capacitance.
     - None compares the estimates with an extraction, and no modulator run loads the phase
       lines. The clk bench loads each line with 60 fF, and the dac bench drives the
       modulator's wire loads. bd_int1's extraction holds 4,132 fF of wiring (``signoff run
       signoff/bd_int1.toml`` on copies with the cell of 573a0e1, bd_int1 layout notes).
   * - bd_int1's group 1 PMOS is one finger a half
     - The first integrator is drawn with its amplifier, its CMFB and a common-centroid
       unit-capacitor array with dummies (specification). Inverters interdigitated with dummies
       (plan).
     - The halves are mirrored, stubs and tracks included, and group 2's six PMOS fingers a half
       have their centroid on the centre line. Group 1 has one finger a half, so its two fingers
       sit one pitch either side of the centre line rather than on it.
     - One finger of group 2's size keeps group 1 in the same model bin (D3); a centroid on the
       line would need two fingers of W 4, another bin.
     - docs/design-notes.md, bd_int1 layout (the redraw): the halves' extracted parasitics.

The comparator (a StrongARM latch clocked by p1, with a NAND SR latch behind two inverters a
side), the clock generator (a cross-coupled NOR pair with delay stages and drivers), the sampling
switches (lvt transmission gates with bottom-plate sampling), the capacitor values and the CIFB
coefficients follow the description.
