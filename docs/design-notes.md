# botdelta design notes

Each design failure met while building botdelta: what failed, its cause, and the fix. Figures name
the run that made them. "Run 48ff9a3" means `signoff run signoff/botdelta.toml` at commit 48ff9a3
(spec/values.csv and each bench's run.log; the clean-clone CI run at aee315e gave the same values).
"Bench runs on 11b1aa9" means `signoff sim signoff/botdelta.toml BENCH --corner C` on the cells of
commit 11b1aa9 (the same circuits as 48ff9a3 but for bd_clkgen's delay stages). Figures from a
diagnostic copy of a deck, or from a hand estimate, say so; those copies are not kept. Attempts at a limit that is still missed are
numbered here (three recorded attempts before a row may be called out of reach).

## bd_int1

1. **Window gain at L = 2 um.** The plan's input NMOS near L = 2 um gave about 35 dB at the edge of
   the +-0.37 V a side window at tt in a DC sweep of the first cut (uncommitted first cut, hand
   sweep; the sweep itself is not kept): at 0.4 V of Vds the lvt devices are DIBL-limited, not
   Early-limited. Fix: the inverter devices at L = 8 um (group 2) and L = 12 um (group 1), with
   header and footer dropping little so that each inverter device keeps about 0.4 V of Vds at the
   window's edge. int1_step at tt then gave gain_db 46.7 / 46.5 dB and gain_min_db 42.3 / 41.2 dB
   (Mode A / Mode B; `signoff sim signoff/botdelta.toml int1_step --corner tt` on the first cut
   recovered in commit 54574e8).
2. **Off fingers load the output in Mode B.** With group 2's header and footer off, its inverter
   gates still sit at 0.9 V, so its devices conduct from the output into the floating header or
   footer node and load the differential output. Fix: group 2's drains reach outp/outn through
   transmission gates that open in Mode B (about 2 kOhm in Mode A, 12 mV at 6 uA, inside the
   loop's gain: a hand estimate from the device sizes, not simulated on its own).
3. **CMFB reference settling in Mode A.** The auto-zeroed inverter that makes the CMFB's dump
   reference Y, sized for Mode B's current (about 0.15 uA), did not settle Y onto the refresh
   capacitors in Mode A's 190 ns phi1 and left about 13 mV of output CM error (a first-cut run
   of the earlier session, recorded in the cell's comment; the run itself is not kept). Fix: a second
   finger of the auxiliary inverter, on in Mode A only (about 1 uA).

4. **R2: linear settling at tt, Mode A (int1_settle 1.67 % against 0.1 %).** After about 60 ns
   of slewing the error falls with tau near 36 ns against a 190 ns phi2: about 50 uS a side into
   about 1.4 pF, at 15.3 uA; the L = 8 and 12 um devices give little gm per uA. Mode B misses
   narrowly (0.109 %, tau near 243 ns against 1.95 us). Open (signoff/pending): more gm per uA
   (wider devices at the same current, toward weak inversion), more current within the 80 uW
   budget, or less output load. (int1_settle: run 48ff9a3; tau and current from a diagnostic copy
   of the deck on 11b1aa9.)
5. **R2: the tail current collapses at the cold corners.** Supply current per block falls from
   15.3 uA (tt) to 2.8 uA (ss_cold) and 1.76 uA (sf_cold) in Mode A, 2.07 uA to 0.41 / 0.27 uA in
   Mode B, against R2's floor of 8 uA / 0.8 uA at the weakest corner: at ss_cold the header node
   sits at 1.687 V (header fully on) and the weak lvt PMOS at its 0.9 V trip point sets the
   current. int1_settle reads 56.9 / 29.7 % (ss_cold) and 91.2 / 64.9 % (sf_cold); the loop's tau
   is 97 ns (ss_cold) and 155 ns (sf_cold) in Mode A. The modulator still counts the right ones
   density there (mod at ss_cold and sf_cold, 0.012 and 0.023). Cause: the PMOS is sized to trip at
   0.9 V with the header starving it at tt, not for R2's current at 1.7 V, -40 C. Open: size the
   PMOS (W/L) for 8 uA at sf_cold and ss_cold with the header fully on, and let the header starve
   it at tt and the hot corners (architecture.md, Common mode). (int1_settle and the modulator's
   ones density: run 48ff9a3 gives 56.9 / 29.7 %, 91.2 / 64.9 %, and 0.0156 / 0.0195 at ss_cold /
   sf_cold; the 0.012 / 0.023 above are bench runs on 11b1aa9, before the clock change. Currents
   and the header node from a diagnostic copy of int1_settle on 11b1aa9; tau from int1_loop's
   crossing, bench runs on 11b1aa9.)
6. **R3: output CM at fs_hot, Mode B.** int1's output CM sits 53 mV above vcm in the loop bench
   (inputs at vcm; int1_loop's vocm_v 0.953 V) and up to 54.7 mV off in the modulator (mod at
   fs_hot, Mode B), against 30 mV (both run 48ff9a3).
   Open, with int2's leakage below as the first suspect.
7. **R6: the 1 GOhm CI hold carries the summing node's leakage.** At ff_hot and fs_hot about
   3.85 pA flows through the hold, so outp sits 3.8 mV off the transient's value (int1_loop's
   dvop_mv 3.80 and 3.73, against the 5 mV check; run 48ff9a3; the 3.85 pA from a diagnostic
   op on 11b1aa9). It passes; mismatch or extracted junctions may
   push it over. Noted for the layout step.

## bd_int2

1. **Gain at L = 2 um.** L = 2 um gave 39 to 41 dB in DC sweeps of the first cut (earlier session,
   recorded in the cell's comment; the sweeps are not kept). Fix: L = 3 um;
   int2_step at tt then gave gain_db 44.1 / 43.5 dB (Mode A / Mode B; same run as above).

2. **Mode B at the hot corners: leakage onto vctl.** int2_start prints 9999 at ff_hot and fs_hot
   in Mode B (output CM 105 mV and 31 mV below vcm from cycle 30 on); int2_loop's held operating
   point moves 86 mV and 58 mV there; the modulator's int2_vocm reads 108 mV (ff_hot, Mode B)
   (all run 48ff9a3).
   In a schematic op at ff_hot the mode switch XGHP (regular 0.84/0.15, vctl to vh2 = vdd, off
   in Mode B) leaks 8.4 nA onto vctl, which only 2 x 25 fF of refresh capacitance restores once in
   a 3.9 us cycle; the CMFB's reference integrator then saturates (Y at 0.19 V against 0.69 V at
   tt) (the leakage and Y from a diagnostic `--schematic` op and a diagnostic copy of int2_start,
   on 11b1aa9). Open: take the mode switches off vctl's node in Mode B (group 2's header and footer gates
   switched from a buffered copy, or long-L stacked switches), then re-run int2_start and mod at
   ff_hot and fs_hot.
3. **R6: the CM is ill-conditioned in vctl.** With the CIs and vctl held, int2's output CM moves
   30 to 90 mV per mV of vctl (diagnostic copy of int2_loop with vctl moved by 0.5 mV, on
   11b1aa9), and vctl is still settling by 0.1 to 0.8 mV at phi2's end (tau near
   160 ns against 190 ns at ss_cold, Mode A), so the held operating point of int2_loop lands 9 to
   17 mV off in Mode A at ss_cold, sf_cold, ff_hot and fs_hot and the row has no figure there
   (run 48ff9a3).
   The bench follows R6 as written. A diagnostic run that first trimmed the vctl hold source by a
   secant search until the held output CM matched the transient's gave 88 to 91 deg at every
   corner (trim under 0.9 mV, 5.8 mV at ff_hot and fs_hot in Mode B; `signoff sim ... int2_loop
   --at vtrim=1` on the deck of the time, cells of 11b1aa9); that option was taken out of
   the deck again, since it is not R6's method. Open: a faster, better-conditioned CM loop (more
   Cc and Cr against the gate node, or a header that sets less of the CM gain).
4. **Linear settling at the cold corners.** int2's loop crossing spans 1.0 MHz (ss_cold) to
   14.6 MHz (ff_hot) in Mode A (the trimmed diagnostic runs above): its regular-Vt header and
   footer run at low overdrive. Not yet
   guarded by a row of its own; int2's error is shaped by the first integrator's gain.

## bd_clkgen

1. **Bottom-plate delay too short (clk_bp_delay_min).** p1d and p2d fell 0.31 ns (ff_hot) to
   0.46 ns (ss_cold) after p1 and p2, against the architecture's 0.5 to 1 ns (`signoff run
   signoff/botdelta.toml` at commit 115b7c8, clk bench). Cause: the four delay stages at
   L = 0.5 um. Fix: L = 0.8 um; `signoff sim signoff/botdelta.toml clk --corner C` then gave
   0.545 (ff_hot), 0.61 (fs_hot), 0.645 (tt), 0.775 (sf_cold) and 0.831 ns (ss_cold), with the gap
   3.33 ns or more and 5.6 uW at tt in Mode A (uncommitted change on top of commit 115b7c8); `signoff run
   signoff/botdelta.toml` at commit 48ff9a3 then gave 0.54 to 0.831 ns at every corner, met.

## Benches

1. **mod: power measure.** `meas tran pavg avg par('-v(vdd)*i(vdd)')` fails in a control block
   (no such vector), which voided every mod run (`signoff sim signoff/botdelta.toml mod --corner
   tt` at commit 54574e8). Fix: the power as a vector first
   (`let pw = -v(vdd)*i(vdd)`), then `meas tran pavg avg pw`.
2. **int1_loop / int2_loop: `let` vectors do not survive into the op plot.** Each analysis opens
   a new plot. Fix: scalars carried in `set` variables; the AC plot named by `$curplot`.
3. **int1_loop: the CMFB started from vctl at -0.33 V** (every switch open at t = 0) and was not
   settled after 64 cycles at ss_cold and sf_cold. Fix: .ic at vcm on the outputs, summing nodes,
   vctl and the CMFB nodes, and 96 cycles; the CMFB is settled (< 1 mV a cycle) by about cycle 50
   at every corner (bench runs on 11b1aa9; run 48ff9a3's int1_loop moves its output CM by at most
   0.008 mV over the last cycle).
4. **The loop cannot be broken in a wire**: the amplifier gates, CI top plates and the CS switch
   share the net sp inside the cell. The loop benches inject a differential test current at sp/sn
   and at outp/outn and take the return ratio of the amplifier's transconductance from the
   two-port impedances, T = z12 (z12 - z21) / (z11 z22 - z12^2). Checked against a model network
   (equal to the return ratio to 1e-13; equal to Middlebrook's double injection with Cgd = 0; a
   20-line numpy check, not kept), T at 1 Hz (47.4 dB, t_dc_db of int1_loop at tt Mode A, against
   int1_step's 46.7 dB, both run 48ff9a3), and the transient's settling tail (158 ns against
   1/(2 pi ugf) = 160 ns at int2, ss_cold, Mode A, a trimmed diagnostic run on 11b1aa9).
5. **int1_settle: a dead block would read 0 % unsettled.** The deck fails if the settled (10x
   phi2) change is more than 10 % off the ideal charge or the start CM is more than 30 mV off.
   The first draft carried CS2 on int1's output through phi2 (2.51 % at tt, Mode A); in bd_mod
   CS2 leaves int1's output in phi2, so the deck switches it (1.67 %; both bench runs on 11b1aa9,
   the second equal to run 48ff9a3).
