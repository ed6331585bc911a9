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
   Early-limited. Fix: longer inverter devices, with header and footer dropping little so that
   each inverter device keeps about 0.4 V of Vds at the window's edge. The first cut then had its
   lvt inverter devices at L = 12 um (group 1) and L = 8 um (group 2). int1_step at tt gave
   gain_db 46.7 / 46.5 dB and gain_min_db 42.3 / 41.2 dB (Mode A / Mode B; `signoff sim
   signoff/botdelta.toml int1_step --corner tt` on the first cut recovered in commit 54574e8).
   The cell as built (item 8) has regular-Vt NMOS at L = 16.8 um (group 1) and L = 8 um (group 2)
   and lvt PMOS at L = 4 um in both groups.
2. **Off fingers load the output in Mode B.** With group 2's header and footer off, its inverter
   gates still sit at 0.9 V, so its devices conduct from the output into the floating header or
   footer node and load the differential output. Fix: group 2's drains reach outp/outn through
   transmission gates that open in Mode B (about 2 kOhm in Mode A, 12 mV at 6 uA, inside the
   loop's gain: a hand estimate from the device sizes, not simulated on its own).
3. **CMFB reference settling in Mode A.** The auto-zeroed inverter that makes the CMFB's dump
   reference Y, sized for Mode B's current (about 0.15 uA), did not settle Y onto the refresh
   capacitors in Mode A's 190 ns phi1 and left about 13 mV of output CM error (a first-cut run
   of the earlier session, recorded in the cell's comment; the run itself is not kept). Fix: a second
   finger of the auxiliary inverter, on in Mode A only (about 1 uA as first sized). Item 13 raised
   its NMOS's W/L five times, and the cell's comment now gives 2.9 uA at tt. That agrees with
   the 3.6 uW rise of power_a that item 13 records.

4. **R2: linear settling at tt, Mode A (int1_settle 1.67 % against 0.1 %).** After about 60 ns of
   slewing the error falls with tau near 36 ns against a 190 ns phi2: about 50 uS a side into about
   1.4 pF, at 15.3 uA; the first cut's lvt devices at L = 8 and 12 um give little gm per uA. Mode B
   misses narrowly (0.109 %, tau near 243 ns against 1.95 us). Open (signoff/pending): more gm per
   uA (wider devices at the same current, toward weak inversion), more current within the 80 uW
   budget, or less output load. (int1_settle: run 48ff9a3; tau and current from a diagnostic copy of
   the deck on 11b1aa9.)
5. **R2: the tail current collapses at the cold corners.** Supply current per block falls from 15.3
   uA (tt) to 2.8 uA (ss_cold) and 1.76 uA (sf_cold) in Mode A, 2.07 uA to 0.41 / 0.27 uA in Mode B,
   against R2's floor of 8 uA / 0.8 uA at the weakest corner: at ss_cold the header node sits at
   1.687 V (header fully on) and the weak lvt PMOS at its 0.9 V trip point sets the current.
   int1_settle reads 56.9 / 29.7 % (ss_cold) and 91.2 / 64.9 % (sf_cold); the loop's tau is 97 ns
   (ss_cold) and 155 ns (sf_cold) in Mode A. The modulator still counts the right ones density there
   (mod at ss_cold and sf_cold, 0.012 and 0.023). Cause: the PMOS is sized to trip at 0.9 V with the
   header starving it at tt, not for R2's current at 1.7 V, -40 C. Open: size the PMOS (W/L) for 8
   uA at sf_cold and ss_cold with the header fully on, and let the header starve it at tt and the
   hot corners (botdelta architecture, "Blocks, ports and budgets", Common mode). (int1_settle and
   the modulator's ones density: run 48ff9a3 gives 56.9 / 29.7 %, 91.2 / 64.9 %, and 0.0156 / 0.0195
   at ss_cold / sf_cold; the 0.012 / 0.023 above are bench runs on 11b1aa9, before the clock change.
   Currents and the header node from a diagnostic copy of int1_settle on 11b1aa9; tau from
   int1_loop's crossing, bench runs on 11b1aa9.)
6. **R3: output CM at fs_hot, Mode B.** int1's output CM sits 53 mV above vcm in the loop bench
   (inputs at vcm; int1_loop's vocm_v 0.953 V) and up to 54.7 mV off in the modulator (mod at
   fs_hot, Mode B), against 30 mV (both run 48ff9a3).
   Closed by item 9 below (int2's leakage was ruled out).
7. **R6: the 1 GOhm CI hold carries the summing node's leakage.** At ff_hot and fs_hot about
   3.85 pA flows through the hold, so outp sits 3.8 mV off the transient's value (int1_loop's
   dvop_mv 3.80 and 3.73, against the 5 mV check; run 48ff9a3; the 3.85 pA from a diagnostic
   op on 11b1aa9). It passes; mismatch or extracted junctions may
   push it over. Noted for the layout step.

8. **C1: the current is now set by the NMOS.** Items 4 and 5 are answered by a new bias: the
   inverter NMOS are regular-Vt and set the current at Vgs = vcm, which moves only about 1.5 times
   over the corners; the lvt PMOS (bulk at vdd) is sized to carry sf_cold's current with the header
   nearly on (group 1 PMOS 15.4/4, NMOS 1/16.8; group 2 five PMOS fingers of 19.8/4 a side, NMOS
   3/8); the header is regular-Vt and the footer lvt, both on vctl. Mode A header current at a DC
   operating point is 10.7 to 13.7 uA over the five corners, Mode B 1.31 to 1.78 uA (a diagnostic DC
   deck, not kept). A regular-Vt header alone could not hold the CM at sf_cold (vocm 642 / 387 mV in
   int1_step): the lvt footer on vctl gives the authority upward. The whole block's supply current
   (int1_step's idd_ua, with the CMFB's reference inverter and the switches) is a kept record of
   the spread. It reads 8.15 uA (ss_cold), 10.9 (sf_cold), 17.8 (tt), 18.7 (fs_hot) and 22.6 uA
   (ff_hot) in Mode A, and 1.52 to 2.59 uA in Mode B (`signoff sim signoff/botdelta.toml
   int1_step --corner C --at mode=0,1 -j 1` at each of the five corners, on commit 7f438aa, whose
   cells are those of the CI run at 9908eb4). The block thus spreads 2.8 times in Mode A and 1.7
   times in Mode B. The run does not separate the amplifier's share, so the 1.5 times above
   rests on the DC deck alone.
9. **C2 in bd_int1.** The six vctl mode switches are removed; group 2 is cut by XM2H and XM2F in
   series with its header and footer. The CMFB's auto-zeroed inverter is regular-Vt, so its trip
   point follows the vctl that the header needs (at fs_hot it had tripped at 0.87 V against a needed
   1.26 V, leaving the CM 66 mV off in Mode B). Item 6 is closed: int1_vocm is at most 11.3 mV.
10. **No ss model for nfet_01v8 at W 0.42, L 20.** Its drain current came out empty and int1_settle
   failed its operating point at ss_cold. Fix: L = 16.8 um.
11. **C4, int1_window (attempts).** 1: regular-Vt NMOS, PMOS L = 4: fs_hot 11.0 / 4.5 dB, ff_hot
   18.8 / 11.4 dB (Mode A / B). 2: group 1 scaled by 1.4: fs_hot 10.8 / 10.9, ff_hot 18.8 / 21.0.
   3 (committed): fs_hot 11.0 / 11.0, ff_hot 20.2 / 21.1; 42 dB and more at tt and the cold
   corners. Cause: at Vsg = 0.78 V the lvt PMOS passes about 20 times more current at fs_hot than
   at sf_cold, so the header drops about 0.6 V there and the PMOS leaves saturation above about
   1.2 V of output. No sizing fixes it; a level-shifted PMOS gate would be a topology change.
12. **R2, int1_settle (attempts).** 1: 0.12 / 0.10 % at tt, 0.23 % at ss_cold and 0.27 % at fs_hot,
   Mode A. 2: a 2 pF reservoir on h1 and f1 changed nothing (fs_hot Mode B 0.53 to 0.55 %), so the
   error is linear settling, not slewing; reverted. 3 (committed): tt 0.093 / 0.004, ss_cold
   0.214 / 0.012, sf_cold 0.074 / 0.004, ff_hot 0.078 / 0.014, fs_hot 0.218 / 0.096 %. Causes:
   low gm with the group 2 gate load on sp at fs_hot, and the CM still settling at ss_cold.
13. **R3 on the extracted block: output CM 35 to 40 mV below vcm at ss_cold, Mode A.** The clean-clone
   CI runs at 573a0e1 and 52eee11 printed int1_startup and int1_startup_late 9999 there, int1_vocm
   34.0 mV, and int1_settle no value (its start sample 39.8 mV off). Cause, from a diagnostic copy
   of the int1_start deck at ss_cold Mode A on the layout of 52eee11 (and a DC deck of the
   inverter alone for its current): the CMFB reference integrator (the auto-zeroed
   inverter behind Y) did not settle within phi1. The layout adds 93 fF of wiring on g, 62 fF on
   y and 43 fF on cfl; at ss_cold the inverter carries 0.17 uA (its NMOS W 0.42, L 4.2 in
   subthreshold at the trip point), y still moved 0.5 mV in the last 10 ns of phi1, and the charge
   left on g is lost when phi2 shorts g to y, so the loop needs an offset to step Y. Setting the
   wiring on g, y and cfl to zero in the copy gave 12 mV; the schematic gives 2.2 mV. Fix (one
   attempt, committed): finger 2's NMOS XAN2 at W 1, L 2 (W/L 0.5, five times the old),
   so Y settles in phi1. The sweep, on copies of the int1_start deck with an extracted netlist of
   the layout drawn with XAN2 at W 2, L 1 (an intermediate, not committed) and XAN2's W and L
   edited in the copy (copies not kept; ss_cold / tt / ff_hot /
   fs_hot / sf_cold, Mode A, vocm_mv of int1_start): W 0.42 L 4.2 36.9 / 3.7 / 11.3 / 12.0 / 23.8;
   W 2 L 1 3.2 / 12.0 / 28.8 / 28.4 / 7.1; W 1 L 2 9.5 / 7.9 / 19.4 / 20.1 / 10.9. A stronger NMOS
   lowers the trip point, and the hot corners need vctl 0.3 V above it (1.17 V at ff_hot against a
   trip of 0.87 V), which the loop pays for in CM error; an lvt PMOS in the inverter gave 37 to
   97 mV everywhere (not kept); Cx and Cf doubled took W 1 L 2 to 9.1 / 5.9 / 14.4 / 15.0 / 8.2
   (not kept: area, and the rows are met without it). With the cell re-drawn and extracted,
   `signoff sim signoff/botdelta.toml int1_start --corner C` (C each of the five, cell of 21bdc98)
   gives 40 to 51 cycles and 4.3 to 20.0 mV, both modes, vlate 0 and 1. The clean-clone CI run at
   21bdc98: int1_startup 40 cycles and int1_startup_late 40 to 51 at every corner, int1_vocm 20.7
   mV at worst (fs_hot Mode A), int1_settle a value at every corner again (0.43 % at ss_cold Mode A,
   still open under R2); power_a rose from 36.2 to 39.8 uW at tt (the inverter's own current).

Figures of items 8 to 12: `signoff sim signoff/botdelta.toml BENCH --schematic --corner C` on the
cell committed in 573a0e1 (then with its wire loads) and the benches of 960dff9. int1_gain 45.7 to
49.1 dB, int1_pm 83.7 to 91.3 deg, int1_startup 40 to 42 cycles (late vcm 41 to 52), int1_offset
sigma 0.50 / 1.32 mV (30 samples at tt), power at tt 34.7 / 4.40 uW (Mode A / B). The crossings
(int1_step): ss_cold and sf_cold at 1.9 V 48.6 to 49.2 dB; ff_hot and fs_hot at 1.7 V 44.9 to
46.5 dB with the window at 6.8 to 14.4 dB; tt with res and cap high and low 48.3 to 48.6 dB.

14. **E5: the PMOS gate moved off the summing node.** Each half's PMOS gates (group 1 and group 2)
   now sit on their own node gp, coupled to the summing node by Cls (two 0.5 pF units), and a
   battery Cb (one unit) is charged in phi1 and placed across Cls in phi2. The PMOS is W 8 L 4 a
   finger, one finger in group 1 and six in group 2 (224 um2 of gate a half against 457 um2 before).
   The battery's level was chosen by a DC sweep of the header's drop with every PMOS gate held at
   vctl (benches/int1_drop.sp: phi2 held, summing nodes and outputs at vcm, vctl swept to the point
   where the output sources carry no current). `signoff sim signoff/botdelta.toml int1_drop --corner C
   --schematic --at mode=0,1`, with `--at vdd=1.7` at ff_hot and fs_hot and `--at vdd=1.9` at
   ss_cold and sf_cold for the crossings, on 808e013, gives (Mode A / Mode B):

   | corner | vctl at balance (V) | header drop (V) | header vdsat (V) | PMOS ceiling h - vdsat (V) |
   |---|---|---|---|---|
   | tt | 0.913 / 0.931 | 0.245 / 0.237 | 0.070 / 0.070 | 1.425 / 1.438 |
   | ss_cold | 0.647 / 0.665 | 0.233 / 0.226 | 0.057 / 0.056 | 1.371 / 1.384 |
   | ff_hot | 1.164 / 1.180 | 0.257 / 0.249 | 0.081 / 0.081 | 1.482 / 1.494 |
   | sf_cold | 0.593 / 0.610 | 0.219 / 0.209 | 0.061 / 0.062 | 1.378 / 1.391 |
   | fs_hot | 1.213 / 1.234 | 0.281 / 0.273 | 0.077 / 0.076 | 1.467 / 1.481 |
   | ff, 1.7 V, 85 C | 0.964 / 0.980 | 0.257 / 0.248 | 0.080 / 0.081 | 1.282 / 1.294 |
   | fs, 1.7 V, 85 C | 1.013 / 1.034 | 0.281 / 0.273 | 0.077 / 0.076 | 1.266 / 1.282 |
   | ss, 1.9 V, -40 C | 0.846 / 0.864 | 0.233 / 0.227 | 0.057 / 0.056 | 1.571 / 1.583 |
   | sf, 1.9 V, -40 C | 0.792 / 0.808 | 0.217 / 0.209 | 0.062 / 0.062 | 1.578 / 1.590 |

   With vb = vctl the header keeps 0.21 to 0.28 V, three to four times its vdsat, at every corner
   and crossing, and the PMOS stays saturated up to 1.27 V of output or more everywhere but fs at
   1.7 V, 85 C in Mode A (1.266 V, 4 mV short by this estimate). vctl itself is therefore the
   level, the first source in the plan's order; item 15 takes its value from the CMFB's reference
   integrator rather than from the vctl node.
15. **D1 again: a battery charged from vctl drags the CMFB.** With Cb charged from the vctl node,
   int1_start with vcm late (vlate = 1) took 84 / 74 cycles at tt, 69 / 65 at ss_cold and 65 / 62
   at sf_cold (Mode A / Mode B, limit 64), against 42 for the cell of the third landing; the
   output CM rang with a period near 40 cycles after vctl had reached 1.84 V. Cause: in phi1 the
   two batteries (1 pF) share charge with the vctl node (about 0.45 pF of coupling capacitors and
   header and footer gates), so each CMFB correction is mostly undone one phase later. Diagnostic
   copies of the deck at tt, Mode A, vlate = 1 (not kept): Cb at 0.25, 1 and 2 pF a side 77, 90
   and 98 cycles; the battery charged from an ideal buffer of vctl 42; gp held at vctl + (vsum -
   vcm) by an ideal source 42. The drag, not the lag of the level, was the cause. Fix: the battery
   is charged from y, the output of the CMFB's auto-zeroed reference integrator, which the refresh
   capacitors copy onto vctl every phi2, so in the settled loop y at the end of phi1 equals vctl
   within about 2 mV (0.9113 against 0.9133 V at tt in the copy), and the reference inverter, not the
   vctl node, supplies the battery's charge. int1_start then reads 39 to 51 cycles at every corner,
   both modes, vcm on time and late (bench runs on 808e013).
16. **R2: the battery's switches set the settling at ss_cold.** With minimum regular-Vt
   transmission gates (W 0.42 / 0.84, L 0.15) for the battery, int1_settle read 6.08 % at
   ss_cold, Mode A: at 1.7 V and -40 C a regular-Vt gate at the summing node's 0.9 V barely
   conducts, so Cb joined the level-shift divider through a resistance of the order of the
   phase's time constant and left a slow tail on gp. Diagnostic copies of the deck (not kept):
   regular-Vt W 1 / 2 L 0.15 2.57 %; lvt W 1 / 2 L 0.35 0.074 %; lvt W 2 / 4 L 0.35 0.084 %. Fix:
   lvt gates, W 1 / 2, L 0.35, for all eight battery switches a half.

17. **R2 on the extracted block: int1_settle missed again (attempt 4).** The clean-clone CI run at
   aa82660 reads 0.61 % at fs_hot, 0.50 % at ss_cold, 0.30 % at ff_hot, 0.26 % at tt and 0.083 % at
   sf_cold in Mode A, and 0.11 % at fs_hot in Mode B (limit 0.1 %), against 0.074 % at worst on the
   schematic (item 16's runs) and 0.43 % at worst on the cell of the third landing, extracted.
   Copies of that run's fs_hot, Mode A deck with some of the extraction's wiring capacitors
   removed (not kept): all of them 0.057 %, those on gpp, gpn and the battery's plates 0.39 %, on
   the outputs and o2p, o2n 0.34 %, on sp and sn 0.50 %, on vctl and the CMFB nodes 0.59 %. No one
   net sets it: the wiring's load as a whole lengthens the settling of phi2 by about half (0.057 %
   to 0.61 % is T/tau from 7.5 to 5.1). Open, in signoff/pending: more gm per uA or less wiring on
   the summing, gate and output nets; int1_settle is the row the plan's CI budget also names (G3).

Figures of items 14 to 16: `signoff sim signoff/botdelta.toml BENCH --corner C --schematic -j 2` at
each of the five corners on the cell of 808e013, before its layout was redrawn. int1_step:
int1_gain 47.5 dB at worst (ss_cold, Mode A), int1_window 41.3 dB at worst (sf_cold, Mode A),
44.4 dB at fs_hot and 44.3 dB at ff_hot (9.5 and 18.7 dB on the cell of the third landing).
int1_settle: 0.074 % at worst (ss_cold, Mode A; 0.43 % before), 0.057 % at fs_hot, 0.019 % at tt,
Mode B 0.008 % at worst. int1_start: 39 to 51 cycles. mod at tt (both modes, both inputs), ss_cold
and fs_hot (Mode A): ones density within 0.0039, no wrong decision, int1_vocm 8.9 mV and int2_vocm
18.7 mV at worst, power 38.4 / 4.42 uW at tt (39.7 / 4.54 uW before).

## bd_int1 layout

1. **Zero-width fingers.** Integer division in the finger split drew W = 0 devices (363 DRC
   errors). Fix: floating-point division.
2. **MIM to unrelated metal3 under 1.34 um (capm.11).** Fix: 1.4 um between units and 1.2 um to the
   via pads.
3. **Diffusion more than 15 um from a tap (latch-up rules).** Fix: a row-high tap every 10 um.
4. **Metal3 minimum area.** Fix: trunks at least 0.8 um long, 0.5 um pads.
5. **sp to sn coupling of 94.5 fF** from side-by-side tracks. Fix: supply tracks between; 1.6 fF.
6. **Split nets in LVS** (h2, f2, o2p, o2n) spanning tiers without trunks. Fix: trunks, and a check
   in the script that stops where a net lacks one.
7. **Half-width fingers simulated differently** (other model bins). Fix: fingers equal to the
   netlist's instances.
8. **CMFB coupling moved the output CM by 31 mV at tt.** Fix: every CMFB net between supply tracks,
   the switch and CMFB tier under the capacitors; 4.3 mV.
9. **ci1_cs1_ratio (attempts).** Adjacent trunks 1.83 %; shielded, mirrored order 0.49 %; fingers
   equal to instances and CMFB shields 0.60 % at tt (0.26 % of it on the schematic, from the
   amplifier's drain-gate capacitance). Closed by the redraw below.

Layout figures of items 1 to 9: `signoff run signoff/bd_int1.toml` on copies of the project with
the cell of 573a0e1 (DRC, LVS and the fault pass; 74,649 um2; 4,132 fF of wiring).

The block was redrawn for the level-shifted PMOS gate (E5, E6). The script draws the p half and the
shared devices; the n half is the same column list reversed, with left and right terminals swapped
and every net replaced by its partner, and each half reaches a trunk bundle on its own side. Shared
nets (vctl, mode, modeb, g, y, cfl, h1, h2) rise on metal3 near the centre line. The PMOS row reads
`d A A B B B B a | b A A A A B B d` (A, a: the p half's group 2 and group 1; B, b: the n half's), so
each half's six group-2 fingers have their centroid on the centre line and group 1's fingers sit
one pitch either side of it. The unit array is 8 x 7 with its ring of dummies: CS1 and CI1 keep
their common-centroid 6 x 4 block, and Cls and Cb take their own row inside the ring.

10. **LVS failed on the first complete build** (nfet_01v8_lvt 10 in the layout against 18). The
   battery switches had changed in the netlist (lvt, XBT1 from y) while the layout was drawn.
   Fix: the battery switches have their own size line in the script.
11. **vctl's wiring doubled** (116 to 241 fF) when it had trunks on both sides, which weakens the
   coupling path of the CMFB. Fix: vctl rises on metal3 at the centre line and its tracks run only
   to their stubs (103 fF).
12. **Group 2's centroid sat 0.47 um off the centre line** while XH1 stood between group 1's
   fingers. Fix: XH1 moved to the tier above; the centroid is exact.
13. **Tier 0's NMOS dummies were drawn at group 2's size.** LVS drops shorted dummies and cannot
   see it; the script's column list showed it. Fix: tier 0 sets its own dummy.
14. **Tracks of the capacitor rows run the full width (attempt, reverted).** It added 20 to 27 fF
   to sp, tpp, bpp and outp and barely moved the halves' differences.

The halves' extracted wiring (`signoff extract signoff/bd_int1.toml bd_int1`, p / n, fF): sp to vdd
70.87 / 71.00 and to vss 133.92 / 134.13; outp 82.05 / 83.21 and 146.43 / 147.47; gpp 38.24 / 37.92
and 54.64 / 54.01; tpp 30.92 / 30.55 and 39.80 / 39.52; bpp 30.07 / 29.50 and 48.45 / 47.93; cbtp
and cbbp within 0.1 %. The largest differences, bpp to vdd 1.9 % and o2p to vss 2.7 %, come from
tracks where the halves interleave; every coupling between matched nets agrees within 0.25 fF.
The old layout had sp 93.3 / 82.6 fF and outp 87.5 / 94.9 fF to vdd (E6).

ci1_cs1_ratio with int1_ratio biasing the PMOS at its balance (Benches 27): 0.026 % at tt on the
extracted block and 0.058 % at fs_hot on the schematic (bench runs on 808e013); the CI run
named in the README gives every corner. Before that bias was added the
deck held the gates 20 mV above the summing nodes, and the extracted block read 0.101 % (tt), 0.116
% (ss_cold), 0.115 % (ff_hot), 0.167 % (sf_cold) and 0.154 % (fs_hot), against 0.47 and 1.00 % at tt
and fs_hot on the old layout; the halves' spread there came from the drain-gate capacitances'
nonlinearity over the 0.2 V step, since reversed steps swapped the halves within 0.01 %. No trim
finger across CS1 was drawn.

Layout figures of the redraw: `signoff run signoff/bd_int1.toml -j 2` on 808e013: DRC, LVS and
the fault mim_top_via2_missing pass (63 MIM devices in the faulted layout against 15 in the
schematic), 197.4 x 359.5 um (70,953 um2), 4,400 fF of wiring; int1_gain_drawn 44.2 dB at worst
(ss_cold, Mode A). Ports without a trunk (the phases, vcm, inp, inn, dp, dn) are labelled on
tracks inside the block, not at its edge; an abstract for place and route will need them brought
out.

## bd_int2

1. **Gain at L = 2 um.** L = 2 um gave 39 to 41 dB in DC sweeps of the first cut (earlier session,
   recorded in the cell's comment; the sweeps are not kept). Fix: L = 3 um;
   int2_step at tt then gave gain_db 44.1 / 43.5 dB (Mode A / Mode B; run 48ff9a3). Item 4 later
   set the inverter NMOS at L = 6 um and the PMOS at L = 4 um, as built.
2. **Mode B at the hot corners: leakage onto vctl (C2).** int2_start printed 9999 at ff_hot and
   fs_hot in Mode B, int2_loop's held operating point moved 86 and 58 mV there, and the modulator's
   int2_vocm read 108 mV at ff_hot, Mode B (run 48ff9a3). The old cell's mode switch XGHP (off in
   Mode B) leaked 8.4 nA onto vctl, which 2 x 25 fF of refresh capacitance restores once in a 3.9 us cycle,
   and the CMFB's reference integrator saturated. Fix: the six mode switches on vctl are gone.
   Group 2's header and footer gates stay on vctl, and Mode B cuts group 2 with switches in series
   with its header and footer in the supply path, so nothing switched touches vctl. int2_vocm at
   ff_hot, Mode B fell to 5.5 mV, and vctl sits at 0.79 V (ff_hot) and 0.87 V (fs_hot) in Mode B with
   Y at 0.66 and 0.71 V (a diagnostic copy of int2_loop; table below for the rows).
3. **R6: the held operating point moved (int2_pm no figure at 6 of 10 runs).** With the CIs and
   vctl held, the old cell's output CM moved 30 to 90 mV per mV of vctl and vctl was still settling
   at phi2's end, so the held op landed 9 to 17 mV off in Mode A (run 48ff9a3). With the new cell
   (items 2 and 4) the plain hold lands within 0.83 mV at ff_hot, ss_cold, sf_cold and fs_hot in both
   modes (a diagnostic copy of int2_loop with the servo's gain at 0). int2_loop keeps a DC servo of
   the output CM on the vctl hold through a 1e6 s low-pass, closed in op and open at every AC
   frequency, as margin: it moves vctl by 0.50 mV at most, and the op by 0.70 mV at most.
4. **C1: the header and footer set the current at the cold corners.** The regular-Vt header and
   footer at low overdrive on one vctl, not the lvt PMOS, set int2's current: widening the PMOS from
   0.8 to 3.2 um moved ss_cold, Mode A from 0.200 to 0.207 uA, four times the header and footer gave
   2.3 times, and the tt / ss_cold current ratio was near 10 (a diagnostic DC deck with a servo on
   vctl, not kept). Fix: lvt header and footer at long L (group 1 W 0.42, L 12; group 2 W 0.42, L 1),
   which bring the ratio to about 3.9; inverter NMOS L = 6 and PMOS L = 4 raise the DC gain at
   ss_cold from 41.4 to 46.2 dB. int2_step at ss_cold, Mode A went from 29.0 to 42.8 dB.
5. **The narrow-width bin is no current ratio.** Group 2 drew 3.2 times group 1's current at 9 times
   its width: the 0.42 um devices are much stronger per um. Group 2 was sized by simulation instead
   (six times group 1's width, about 12 times its current).
6. **CM loop ringing from gate area on vctl.** An intermediate cut with group 2's header and footer
   at W 5, L 12 put about 1 pF of gate on vctl, and int2_loop failed "transient not settled" at
   ff_hot and fs_hot, Mode A (the CM moved 9.8 mV in the last cycle). Fix: W 0.42, L 1, the same W/L
   on 1/144 of the area.

Figures of the new cell, Mode A / Mode B, from `signoff sim signoff/botdelta.toml BENCH --corner
C` on the schematic (cells as on disk between 07:30 and 08:45 UTC, committed in 57efbe2 for
bd_int2 and bd_dac; bd_int1 was being changed at the time):

| corner | int2_step gain_db | idd_ua | int2_loop pm_deg | int2_start (vlate 0) | int2_start (vlate 1) | mod int2_vocm_mv |
|---|---|---|---|---|---|---|
| tt | 46.00 / 45.34 | 3.40 / 0.364 | 86.2 / 90.0 | 30 / 30 | 47 / 40 | 10.6 / 2.9 |
| ss_cold | 42.81 / 43.65 | 0.88 / 0.114 | 85.9 / 90.9 | 36 / 30 | 51 / 39 | 10.7 / 7.1 |
| sf_cold | 42.28 / 43.25 | 0.71 / 0.108 | 88.3 / 90.3 | 34 / 30 | 38 / 39 | 13.4 / 10.4 |
| ff_hot | 44.91 / 43.87 | 6.32 / 0.719 | 85.0 / 90.4 | 30 / 30 | 48 / 40 | 12.3 / 5.5 |
| fs_hot | 44.18 / 43.06 | 5.53 / 0.608 | 85.2 / 90.5 | 30 / 30 | 52 / 41 | 19.5 / 6.4 |

int2's own window (gain_min_db, no row for int2) reads 15.8 to 26 dB at the hot corners.

## bd_dac

1. **C11: the muxes made before they broke.** The NAND SR latch passes through q = qb = 1, and
   with a TG mux every PMOS then conducts: the dac bench on the old cell read 277 to 758 uA from
   vrefp into vrefn with y and yb tied high. Fix: the partners that carry little are dropped, a
   PMOS alone on vrefp and an NMOS alone on vrefn with one gate, so q = qb = 1 turns on vrefp's
   devices only. short_ua is now 0.21 uA at worst (ff_hot, in the gate crossover), and settling to
   0.1 mV onto CS1 takes 41.4 ns at worst (sf_cold; 39.9 ns with the old cell). The charge drawn from
   vrefp per decision change (qref_fc, 13.4 to 15.2 fC) cannot separate shoot-through from junction
   charge, so the row is short_ua (dac bench, `signoff sim ... dac --corner C --at mode=0,1`, same
   dates as above).

## bd_clkgen

1. **Bottom-plate delay too short (clk_bp_delay_min).** p1d and p2d fell 0.31 ns (ff_hot) to
   0.46 ns (ss_cold) after p1 and p2, against the architecture's 0.5 to 1 ns (`signoff run
   signoff/botdelta.toml` at commit 115b7c8, clk bench). Cause: the four delay stages at
   L = 0.5 um. Fix: L = 0.8 um; `signoff sim signoff/botdelta.toml clk --corner C` then gave
   0.545 (ff_hot), 0.61 (fs_hot), 0.645 (tt), 0.775 (sf_cold) and 0.831 ns (ss_cold), with the gap
   3.33 ns or more and 5.6 uW at tt in Mode A (uncommitted change on top of commit 115b7c8); `signoff run
   signoff/botdelta.toml` at commit 48ff9a3 then gave 0.54 to 0.831 ns at every corner, met.

## bd_sinc3 flow

1. **Signed output port stops the flow after synthesis.** `word` is declared
   `output logic signed [25:0]`, and Yosys' default Verilog frontend keeps the sign on the port
   declaration of 1_2_yosys.v. OpenSTA's netlist reader rejects it (STA-0171, syntax error at
   `output signed [25:0] word;`), so the first OpenROAD step failed. Fix: flow/config.mk
   synthesises through the slang frontend (SYNTH_HDL_FRONTEND = slang), which writes plain port
   declarations, and the RTL is unchanged. `signoff sim signoff/botdelta.toml decim_flow --corner
   tt` on top of commit 01d1b39 then gave 0 routing and 0 antenna violations, 193.375 ns of setup slack (slow corner, the
   port budgets) and 0.2613 ns of hold slack (fast corner, count[0] onto itself).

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
6. **mod: the quantizer decided by the time step (C10).** At reltol 1e-3, 819 of the 5100 decisions
   of the CI run at aee315e went against the sign of x2 held before them. The deck now counts
   wrong_decisions (abs(x2) > 5 mV at p1's rise, decision against its sign). At sf_cold, Mode A,
   xin = -0.5 (cells of cedcd12), reltol 3e-4 gave 3 wrong decisions of 256, against x2 of -83,
   +109 and -16 mV, in about 4 minutes, and reltol 1e-4 gave none in about 8 minutes (`signoff sim
   ... mod --corner sf_cold`, copies of the deck at those tolerances). The deck ran at 1e-4 until
   time points forced across p1's rise replaced it (item 24).
7. **Start-up benches could not see a DM fault (C6).** With inp and inn crossed at bd_int1's input
   switches (a copy of the cell of cedcd12), int1_start now prints 9999 at tt, Mode A, with vlate 0
   and 1 (the DM rails to -1.8 V after the kick); the bench of 48ff9a3 read 20 cycles on the same
   fault, by the review's count.
8. **clk judged the NMOS lines only (C9).** With the p2b driver cut to W 0.42, L 1.5 (a copy of the
   cell of 960dff9), clk at ff_hot reads gap_min_ns -2.63 with the new bench and 3.47 ns with the
   bench of 48ff9a3.
9. **A deck parameter named ln** clashes with ngspice's logarithm and stopped a dac run with
   "Undefined parameter swx_nrds". Parameters now have longer names.
10. **mod printed a passing decision count on broken inputs.** With p1 dead, stopped after cycle
   127, or x2 missing (stand-ins of tests/cases/), ngspice exited 0 and mod printed
   wrong_decisions = 0, 51 and 0: a failed `meas` keeps its last value, or leaves the vector
   undefined, and the loop counted nothing. Fix: each measure of a counted cycle is preset to -99
   and the deck stops with an error when one stays there or p1's rise is not within a quarter
   period of clk's. The three cases of tests/test_decks.py (Modulator) now read the refusal.
11. **int1_step and int2_step read the window over part of it.** With CI doubled on a stand-in the
   ramp spanned about +-0.25 V a side, and gain_min_db read 40.0 dB for an amplifier that falls to
   30 dB from 0.3 V on: the deck counted spans inside the window, not the ramp's reach. Fix: the
   deck stops with an error unless the sampled output reaches both -0.37 and +0.37 V a side. On
   the cells as built the ramp reaches -0.42 / +0.39 V a side at fs_hot (the narrowest, bd_int1,
   both modes), in the model bench's own int1_step runs on commit d4efb4a.
12. **The model's .noise run gave no data.** A noise input source needs an AC value, and the deck's
   `save` list left the noise plot empty ("no data saved for Noise analysis"). Fix: the model sets
   `@vdp[acmag] = 1` and `save all` before `noise`, and makes the bench's 1 GOhm and 1 Ohm holds
   noiseless (`noisy = 0`), since they are not part of the circuit.
13. **mod ran past signoff's time-out at ss_cold.** In the CI run at 23e493a (`.ci/run` on a clean
   clone, eight runs at once), the mod runs took 27 minutes at tt and were stopped at signoff's
   default 30 minutes at ss_cold; the run was cut there. Eight CPU-bound runs at once ran each 1.9
   times slower than one alone on this machine (a timed Python loop: 2.5 s alone, 3.5 to 4.8 s
   eight at once). Fix: minutes = 90 for mod and model_match (the same modulator run) and 60 for
   the model's block runs, in signoff/botdelta.toml; the deck, its cycle counts and its tolerance
   are unchanged.
14. **The model fault was judged an error, not a fail.** In the same CI run at 9908eb4, the fault
   int2_group2_pmos_short (bd_int2's group 2 PMOS at L 0.4) stopped int2_step's ramp at -0.26 /
   +0.19 V a side at fs_hot and -0.37 / +0.33 V at tt, and int2_step refused it (item 11's guard,
   written for int1_window). The model bench then gave no value at three of five corners, and
   signoff found no sndr_a item going from pass to fail. int2's window is no row, and x2 stays within
   about +-0.27 V a side; int2_step now prints the ramp's reach and, short of +-0.37 V, no
   gain_min_db, and the model extends its s(x) table by the end slopes, as it already did past
   every table's ends. int1_step keeps the refusal. On the cells as built both ramps reach past
   +-0.37 V at every corner, so no figure of the run at 9908eb4 moves. With the change, the faulty
   cell's int2_step at fs_hot, Mode A reads 21.8 dB over a ramp of -0.26 / +0.19 V a side, and the
   model gives sndr_db 63.9 dB (limit 66), peak at -8 dBFS (`signoff sim signoff/botdelta.toml
   model --corner fs_hot --at mode=0` on a clone of cdadcd3 with the fault's patch applied; the
   run without it gave 71.9 dB at 9908eb4).
15. **int1_offset read 0 mV for a dead block** (the design review, "Review of the third landing",
   E1). On the stand-in of tests/cases/int_offset.spice the deck of 37aed75 printed vos_mv = 0.0
   for gain 0 and for outputs wired to no port, and 1200 for crossed inputs (the loop ran away to
   the output limit), each with exit 0; thirty such samples give sigma 0, which passes. The deck
   checked the output CM and that the DM had stopped, never that the kick moved it. Fix: kick_mv,
   the output DM's move from cycle 15 to cycle 20, must be at least +20 mV, and each sample is
   preset and checked. On the cells as built kick_mv is 54.1 to 58.7 mV at the five corners (both
   modes, nominal; least at ss_cold, Mode A) and 57.2 to 59.7 mV over the 30 samples of each mode
   at tt, and vos_mv sigma stays 0.465 / 1.52 mV (Mode A / B), as in the reference CI run at
   37aed75 (`signoff sim signoff/botdelta.toml int1_offset --corner C --samples 0 --at mode=0,1`
   for each corner, and `--corner tt` with its samples, at 2031c0d).
16. **The ratio decks' charges followed the time step, and lost their signs.** Each CI and CS was
   the integral of a held summing node's current, and ngspice's integral over the saved points
   misses half a time step at each jump of that current: the outputs' 1 ns ramp drives 1 mA through
   a 5 pF CI, and on a bare 5 pF capacitor (a 10-line deck with the bench's options and steps, not
   kept) the first steps after the ramp's two corners were 0.1 and 1.2 ps, so it read 5.0028 pF. The
   stand-in of tests/cases/int_ratio.spice read every ratio 0.055 % high. On the extracted bd_int1
   at tt, hand-made copies of the deck of 37aed75 read err_pct 0.622 % with its maximum step of
   0.5 ns and 0.490 % with 5 ps, so the figure followed the step. abs() of each charge also let a CI on
   the other half's output, or a CS on the other half's DAC level, read as a healthy half (0.056 %
   on the stand-in). Fix: a meter on each summing node, a current-controlled current source that
   copies the holding source's current into 1 pF, whose voltage is the charge that the simulator
   itself conserves (the same copies read 0.4680 % with either step), and each charge taken with its
   sign. The row ci1_cs1_ratio is still missed at every corner:

   | corner | deck of 37aed75 (%) | meters (%) |
   |---|---|---|
   | tt | 0.608 | 0.468 |
   | ss_cold | 0.608 | 0.453 |
   | ff_hot | 0.787 | 0.730 |
   | sf_cold | 0.695 | 0.532 |
   | fs_hot | 1.083 | 1.003 |

   (`signoff sim signoff/botdelta.toml int1_ratio --corner C` with the deck of 37aed75, which
   gives the reference CI run's values, and with that of 2031c0d; the cells are those of 37aed75.)
   The model takes c1 and c2 from these decks: at tt, Mode A, int2_ratio's err_pct goes from 0.425
   to 0.313 %, int1_c from 0.19904 to 0.19935, int2_c from 0.39857 to 0.39902, and sndr_db from
   79.92 dB at -3 dBFS to 79.24 dB at -4.5 dBFS, sndr_noiseless_db from 80.05 to 80.77 dB
   (`signoff sim signoff/botdelta.toml model --corner tt --at mode=0` at 37aed75 and with the
   decks of 2031c0d). A change of 0.16 % in c1 moves the peak by 0.7 dB, because the loop is tonal.
17. **int1_settle, clk and cmp went on after a failed measure.** On stand-ins, with the run cut
   inside the long copies' phi2 (int1_settle), a phase line that never switches (clk) and q and qb
   wired to no port (cmp), ngspice left the measures undefined or stale and the decks exited 0:
   int1_settle and clk printed no figure, and cmp printed err_count = 11 and tdec_ns = 0 from the
   values of earlier decisions. Fix: every measure is preset to a value it cannot take (-99 V,
   -1 s) and checked, and the deck stops with an error. On the cells the figures do not move: at
   tt, clk reads gap_min_ns 3.525 / 3.52 ns, dly_min_ns to dly_max_ns 0.646 to 0.696 / 0.7 ns and
   power_uw 5.81 / 0.586 (Mode A / B), and cmp reads err_count 0, tdec_ns 1.172 / 1.175 ns and
   power_uw 0.178 / 0.0182, with the decks of 37aed75 and of 2031c0d alike (`signoff sim
   signoff/botdelta.toml clk cmp --corner tt`); the rows clk_gap, clk_bp_delay_min,
   clk_bp_delay_max and cmp_resolution read the reference CI run's values at all five corners with
   the decks of 2031c0d. int1_settle reads unsettled_pct 0.142 / 0.0144 % at tt, as in the
   reference CI run at 37aed75 (`signoff sim signoff/botdelta.toml int1_settle --corner tt` at
   2031c0d).
18. **The model extrapolated s(x) past its tables (the design review, "Review of the third
   landing", E2).** Each integrator extended its step bench's table by the end slopes out to 8 full
   scales, so a level whose x1 or x2 passed the ramp's reach got a figure from a straight line, and
   a cell that saturates just past its reach read optimistic. Fix: no extension. A table's reach is
   the least of its two ends; a step whose x or x' lies past it gives no number, which the loop
   carries, so a level at which x1 or x2 leaves its reach in any cycle (settling included), in the
   full or the noiseless run, is refused: it gets no SNDR, the peak is taken over the levels inside,
   the bench prints x1_reach_fs and x2_reach_fs beside the peaks, levels_refused and a line naming
   the refused levels, and it fails when no level is inside. On the cells as built the one level
   refused is -1 dBFS, where x1 leaves int1's table (int1_step keeps rows within +-0.45 V a side);
   the peaks stay inside both reaches at tt and fs_hot (`signoff sim signoff/botdelta.toml model
   --corner C --at mode=M -j 1` on copies of 37aed75 and 17c138d):

   | corner, mode | sndr_db, peak at 37aed75 | sndr_db, peak at 17c138d | x1 peak / reach | x2 peak / reach | refused |
   |---|---|---|---|---|---|
   | tt, A | 79.92 dB, -3 dBFS | 79.92 dB, -3 dBFS | 0.926 / 1.100 | 0.626 / 1.104 | -1 dBFS (x1) |
   | tt, B | 85.29 dB, -6 dBFS | 85.29 dB, -6 dBFS | 0.739 / 1.104 | 0.570 / 1.101 | -1 dBFS (x1) |
   | fs_hot, A | 71.86 dB, -12 dBFS | 72.47 dB, -10 dBFS | 0.539 / 0.979 | 0.504 / 1.106 | -1 dBFS (x1) |
   | fs_hot, B | 77.83 dB, -12 dBFS | 77.77 dB, -12 dBFS | 0.476 / 0.989 | 0.485 / 1.098 | -1 dBFS (x1) |

   The fs_hot, Mode A figure moved by 0.6 dB with no level refused near its peak: int2's new table
   (item 19) matches the old one within 0.003 mV of s inside +-0.2 V a side and 0.09 mV inside
   +-0.3 V (x2 stays within about 0.25 V a side), yet the loop there is distortion-limited and
   tonal, and single levels moved by up to 1 dB (-20 dBFS 61.41 to 60.37 dB, -10 dBFS 71.47 to
   72.47 dB). The model's SNDR at fs_hot carries about 1 dB of such scatter for
   changes of its tables far below what a bench resolves.
19. **int2_step's ramp input could not simply be raised.** A leaky amplifier's output settles
   where its summing node meets the input, so its ramp's reach is set by the input, not the ramp's
   length: the fault int2_group2_pmos_short stopped at -0.26 / +0.19 V a side at fs_hot (item 14).
   On a copy of 37aed75 with the fault's patch and the deck's inputs as parameters (fs_hot, Mode A;
   copies not kept), a ramp input of 35, 45, 80 and 150 mV a side reached +0.217, +0.238, +0.290
   and +0.365 V, and the -0.12 V drive left the low end at -0.23 to -0.26 V (-0.25 V of drive gave
   -0.36 V). The real cell's output moves about 0.4 times the input a cycle, so from 60 mV on fewer
   than 6 samples fall within 50 mV of the balanced output and gain_db has no reading (the deck
   stopped at 60 mV). Fix: -0.2 V of drive for 10 cycles, the 25 mV ramp for 110 cycles, then a
   push of +0.1 V for 26 cycles, sampled to cycle 185. The real cell still crosses the balanced
   output at about 10 mV a cycle; the fault's ramp now reaches -0.33 / +0.31 V a side at fs_hot and
   -0.48 / +0.49 V at tt, Mode A (it reached -0.26 / +0.19 and -0.37 / +0.33 V). Where the leaky
   amplifier settles its samples repeat one point, which broke the table's rising x: the model now
   drops rows closer than 1 mV a side to the last one kept. Each sample's measures are preset and
   checked. The real bd_int2 (`signoff sim signoff/botdelta.toml int2_step --corner C -j 1` on
   copies of 37aed75 and be3992e, run side by side):

   | corner, mode | gain_db at 37aed75 | gain_db at be3992e | ramp at 37aed75 (V a side) | ramp at be3992e (V a side) |
   |---|---|---|---|---|
   | tt, A | 45.994 | 45.995 | -0.454 / +0.498 | -0.624 / +0.675 |
   | tt, B | 45.329 | 45.326 | -0.454 / +0.496 | -0.613 / +0.653 |
   | fs_hot, A | 44.129 | 44.129 | -0.412 / +0.420 | -0.543 / +0.580 |
   | fs_hot, B | 43.007 | 43.004 | -0.399 / +0.401 | -0.515 / +0.545 |

   gain_db moved by at most 0.003 dB. Two figures no row judges moved: gain_min_db by -0.28 to
   +0.31 dB (its four-sample spans now sit at other points of the curve; 41.11 to 41.42 dB at tt,
   Mode A) and vocm_mv at fs_hot, Mode A from 21.4 to 29.5 mV after the deeper drive. The four
   runs took 84.3 s of CPU against 65.3 s (user + sys, 1.29 times).
20. **mod_sine printed a record with a dead x1.** On a stand-in of bd_mod whose x1 nets are
   renamed (tests/cases/mod_record_renamed.spice), ngspice exited 0 and printed every record with
   its x1 field empty: a failed `meas` keeps its old value or leaves none. model/match.py refused
   the rows, but the deck itself passed. Fix: each measure of a cycle is preset to -99, and the
   deck stops with "Error: cycle k: a measure failed". tests/test_match.py reads the deck's record
   on a stand-in with known decisions and x1 (tests/cases/mod_record.spice) in both modes.
21. **model_match spent 84 cycles before its count (the design review, "Review of the third
   landing", E8).** The replay starts from the transistor's x1 at cycle -1, so the count needs only
   settled common-mode loops. A diagnostic copy of mod_sine printing the CM of x1 and x2 and both
   vctl at each phi2 end (tt, both modes, cells of 37aed75; not kept) put all four within 0.5 mV of
   their values at cycles 90 to 99 from cycle 40 on, and within 0.3 mV from 44. The count now starts
   at cycle 52; the supply ramp, the deck's tolerance and steps and the 256 counted cycles are
   unchanged. `signoff sim signoff/botdelta.toml model_match --corner tt --at mode=M -j 1` on copies
   of 37aed75 (count from 84) and 17c138d (count from 52), side by side (the old run started when
   the new one's int1 decks had finished, to keep three ngspice at once):

   | mode | count from | err_pct | x1_swing_fs | ones | rms x1 | largest abs error | mean error | CPU (user + sys) | wall |
   |---|---|---|---|---|---|---|---|---|---|
   | A | 84 | 0.2839 | 1.3892 | 128 | 0.3711 | 0.0076 | 0.00165 | 365.1 s | 371.6 s |
   | A | 52 | 0.2893 | 1.3572 | 127 | 0.3695 | 0.0076 | 0.00164 | 329.4 s | 295.8 s |
   | B | 84 | 0.1757 | 1.3827 | 128 | 0.3712 | 0.0041 | 0.00202 | 375.2 s | 401.5 s |
   | B | 52 | 0.1726 | 1.3473 | 128 | 0.3709 | 0.0040 | 0.00188 | 338.7 s | 320.9 s |

   The counted input is the same (within 3e-5 of full scale); the bit patterns are not (36 % and
   35 % of decisions equal), since the loop's state at the count depends on its history, so the
   records compare by their figures, not bit by bit. Counts from 44 and 64 (Mode A, the diagnostic
   copy on the int1 tables of the run at 37aed75) gave err_pct 0.2830 and 0.2845 % and swings 1.389
   and 1.386: the spread of a settled start. CPU 0.90 of the old in both modes; wall 0.80 with the
   int1 decks beside the modulator.
22. **The model's block runs went one after another (E8).** int1_step, the noise run, int2_step and
   both ratio decks now run side by side, at most three at once, each ngspice on one thread in its
   own folder; every run is let finish and a failure names each failed run (the fs crossing at
   1.7 V, Mode A, below ended this way). `signoff sim signoff/botdelta.toml model --corner C --at
   mode=M -j 1` on copies of 37aed75 and 17c138d, one after the other in one script (both at once
   would have run four ngspice):

   | corner, mode | wall at 37aed75 | wall at 17c138d | CPU at 37aed75 | CPU at 17c138d |
   |---|---|---|---|---|
   | tt, A | 101.0 s | 56.6 s | 98.7 s | 105.5 s |
   | tt, B | 101.4 s | 58.3 s | 98.0 s | 109.6 s |
   | fs_hot, A | 110.5 s | 61.7 s | 109.0 s | 119.2 s |
   | fs_hot, B | 109.1 s | 60.9 s | 108.6 s | 117.1 s |

   Wall 0.56, CPU (user + sys) 1.09 of the old: int2_step's longer ramp (item 19) and three runs
   at once on a machine shared with other simulations. int1_step (about 35 s alone) now sets the
   wall time of the block runs.
23. **What catches int2_group2_pmos_short (E2).** `signoff sim signoff/botdelta.toml model
   --corner C --at mode=0 -j 1` on a copy of 17c138d with the fault's patch applied:

   | corner | sndr_db | peak | int2_gain_db | x1 peak / reach | x2 peak / reach | refused |
   |---|---|---|---|---|---|---|
   | tt | 74.93 | -4.5 dBFS | 25.66 | 0.822 / 1.100 | 0.556 / 1.116 | -1 dBFS (x1) |
   | ss_cold | 74.35 | -3 dBFS | 33.60 | 0.935 / 1.106 | 0.605 / 1.055 | -1 dBFS (x1) |
   | sf_cold | 76.73 | -3 dBFS | 28.28 | 0.934 / 1.100 | 0.604 / 1.059 | -1 dBFS (x1) |
   | ff_hot | 70.63 | -8 dBFS | 22.96 | 0.625 / 1.071 | 0.479 / 0.914 | -1 dBFS (x1) |
   | fs_hot | 64.26 | -8 dBFS | 21.82 | 0.623 / 0.979 | 0.458 / 0.781 | -1 dBFS (x1) |

   sndr_a (66 dB) fails at fs_hot alone, by a figure computed inside both tables. The cause is the
   leak: int2's gain at fs_hot, Mode A falls to 21.8 dB (44.1 dB on the real cell), the second
   integrator leaks and the noise-shaping zero leaves DC; the noiseless loop alone reads 63.9 dB
   (73.0 dB on the real cell), so noise plays no part. In Mode B group 2 is off and the fault does
   not act (int2_step 43.0 dB at fs_hot, Mode B). With int2_step as at 37aed75 the same copy gives
   63.85 dB at -8 dBFS with x2's reach 0.467 and -6 to -1 dBFS refused for x2: the short ramp did
   not make the fault, the leak did. The margin is 1.7 dB, against the scatter of item 18.
24. **The modulator bench took most of CI (E8).** The deck ran at reltol 1e-4 everywhere, only
   because the latch regenerates within a few steps across p1's rise (item 6), and the 20 runs took
   about 25 minutes each with eight at once. Fix: time points forced across p1's rise, a guard, and
   a cheaper tolerance elsewhere. Five dummy pulse sources put a time point every 200 ps from 3.4 to
   7.2 ns after clk starts to rise, the deck stops with an error when p1's rise (10 % to 90 % of
   the supply) leaves that window in any cycle after the ramp, and it runs at reltol 1e-3 with gear
   integration, KLU and a maximum step of tper/25. mod_sine (model_match) takes the same setting.
   Every run below is `signoff sim` on a copy of signoff/botdelta.toml whose mod deck is a copy of
   benches/mod.sp as named, one ngspice thread a run, at most eight at once on this machine.

   The window, from the corners where p1 is fastest (ff_hot) and slowest (ss_cold). A first window
   of 4 to 7 ns (four sources, a draft of the deck of 2b33490) stopped ff_hot, Mode A at its guard,
   since p1 rose there from 3.84 ns. With 3.4 to 7.2 ns (copies of the deck of 2b33490 that also
   print the latch's decision time in each counted cycle, xin = -0.5):

   | corner, mode | p1's rise | latch decides |
   |---|---|---|
   | ff_hot, A | 4.13 to 4.51 ns | 4.32 to 4.62 ns |
   | ff_hot, B | 3.87 to 4.88 ns | 4.13 to 4.88 ns |
   | ss_cold, A | 6.00 to 6.64 ns | 6.28 to 6.72 ns |
   | ss_cold, B | 5.62 to 6.88 ns | 5.88 to 7.13 ns |

   The window leaves 0.47 ns before the earliest rise and 0.32 ns after the latest, and every
   decision falls inside it. The maximum step, at sf_cold, Mode A, xin = -0.5, where the review
   found the step deciding: tper/12, tper/25 and tper/50 gave 64 ones each, no wrong decision,
   output CMs within 0.5 mV of one another, and 114, 118 and 124 s of CPU (trapezoidal, reltol
   1e-3, deck of 2b33490 and copies). tper/25 is kept.

   The first setting, trapezoidal integration at reltol 1e-3 (deck of 2b33490), kept every decision
   with x2 at all 20 points in about a third of the old CPU (ss_cold, Mode A, with the first window:
   129 s against 375 s for the deck of 37aed75, side by side), but it moved int2's output CM: int2_vocm read 4.9 / 4.7
   mV at ff_hot, Mode A (xin = -0.5 / +0.5) against 12.4 / 12.5 mV at reltol 1e-4, and 3.4 mV low
   at fs_hot, Mode A. Copies of the deck of 15b73dc at ff_hot, Mode A, xin = 0.5, each printing
   int2's output CM at every counted phi2 end, in two groups of four side by side:

   | setting | int2_vocm_mv | mean CM offset | CPU |
   |---|---|---|---|
   | deck of 37aed75 (trapezoidal, reltol 1e-4, no forced points) | 12.48 | 12.37 mV | 291 s |
   | forced points, trapezoidal, reltol 1e-3 | 4.68 | 2.29 mV | 122 s |
   | the same without KLU | 4.68 | 2.29 mV | 141 s |
   | forced points, trapezoidal, reltol 1e-4 | 13.50 | 12.41 mV | 234 s |
   | forced points, trapezoidal, reltol 2e-4 | 13.06 | 12.27 mV | 233 s |
   | forced points, trapezoidal, reltol 3e-4 | 12.71 | 12.28 mV | 207 s |
   | forced points, trapezoidal, reltol 1e-3, trtol 1 | 13.03 | 12.38 mV | 241 s |
   | forced points, gear, reltol 1e-3 | 12.13 | 11.68 mV | 189 s |

   The offset follows the local truncation error (trtol alone restores it), not the Newton
   tolerance, so trapezoidal integration's charge error on the small refresh capacitors of int2's
   CMFB, integrated by that loop, is the likely cause. KLU gives the same figures as Sparse 1.3 in
   0.87 of its CPU. Gear at reltol 1e-3 is the cheapest of these that holds the old figures (189 s
   against the old deck's 291 s in the groups above). Started together at sf_cold, Mode A, xin =
   -0.5, the deck of b5bfc9f took 218 s of CPU and the deck of 37aed75 408 s (0.53), with the same
   64 ones, no wrong decision and int2_vocm 14.36 against 14.52 mV.

   The new setting against the old at every corner, both modes and both inputs: `signoff sim
   CONFIG mod -j 4` with the deck of b5bfc9f, against the figures of the review's CI run at 37aed75
   (reltol 1e-4, Sparse 1.3). That run's ones_density gives only the distance from the ideal count,
   so an old count reads "63 or 65" where it was one off; the old deck was run again at tt (both
   modes at xin = -0.5, Mode A at +0.5) and at fs_hot, Mode B to settle the sign, and those counts
   are given alone. Power has an old figure at tt only, where its rows run.

   | corner | mode | xin | ones, old / new | power, old / new (uW) | int1_vocm, old / new (mV) | int2_vocm, old / new (mV) | wrong decisions | p1's rise (ns) |
   |---|---|---|---|---|---|---|---|---|
   | tt | A | -0.5 | 65 / 65 | 39.74 / 39.64 (-0.25 %) | 7.64 / 7.66 | 10.88 / 10.99 | 0 | 4.76 to 5.26 |
   | tt | A | +0.5 | 191 / 191 | 39.76 / 39.66 (-0.27 %) | 8.28 / 8.28 | 10.89 / 11.07 | 0 | 4.75 to 5.26 |
   | tt | B | -0.5 | 65 / 65 | 4.55 / 4.54 (-0.19 %) | 4.42 / 4.43 | 2.97 / 2.75 | 0 | 4.62 to 5.63 |
   | tt | B | +0.5 | 191 or 193 / 192 | 4.55 / 4.54 (-0.21 %) | 5.10 / 5.10 | 2.97 / 2.74 | 0 | 4.62 to 5.63 |
   | ss_cold | A | -0.5 | 64 / 64 | - / 24.47 | 20.42 / 20.18 | 10.65 / 11.24 | 0 | 5.91 to 6.56 |
   | ss_cold | A | +0.5 | 192 / 192 | - / 24.49 | 19.41 / 19.17 | 10.79 / 11.10 | 0 | 5.91 to 6.47 |
   | ss_cold | B | -0.5 | 64 / 64 | - / 2.90 | 8.01 / 7.84 | 7.64 / 7.62 | 0 | 5.87 to 6.88 |
   | ss_cold | B | +0.5 | 191 or 193 / 192 | - / 2.90 | 7.44 / 7.25 | 7.50 / 7.56 | 0 | 5.87 to 6.88 |
   | ff_hot | A | -0.5 | 63 or 65 / 64 | - / 62.44 | 19.73 / 19.73 | 12.41 / 12.45 | 0 | 3.96 to 4.44 |
   | ff_hot | A | +0.5 | 192 / 192 | - / 62.49 | 20.56 / 20.53 | 12.48 / 12.13 | 0 | 3.96 to 4.44 |
   | ff_hot | B | -0.5 | 64 / 64 | - / 8.28 | 11.56 / 11.61 | 5.29 / 5.02 | 0 | 3.87 to 4.88 |
   | ff_hot | B | +0.5 | 192 / 192 | - / 8.28 | 12.36 / 12.43 | 5.30 / 4.99 | 0 | 3.87 to 4.88 |
   | sf_cold | A | -0.5 | 64 / 64 | - / 25.37 | 10.04 / 9.61 | 14.52 / 14.36 | 0 | 5.63 to 6.08 |
   | sf_cold | A | +0.5 | 192 / 192 | - / 25.37 | 9.52 / 9.27 | 14.46 / 14.65 | 0 | 5.62 to 6.08 |
   | sf_cold | B | -0.5 | 64 / 64 | - / 3.60 | 14.01 / 13.98 | 11.94 / 11.79 | 0 | 5.37 to 6.37 |
   | sf_cold | B | +0.5 | 192 / 192 | - / 3.60 | 13.47 / 13.45 | 11.84 / 11.55 | 0 | 5.37 to 6.37 |
   | fs_hot | A | -0.5 | 64 / 64 | - / 52.30 | 19.89 / 19.84 | 19.94 / 19.10 | 0 | 4.39 to 4.89 |
   | fs_hot | A | +0.5 | 192 / 192 | - / 52.30 | 20.73 / 20.72 | 20.07 / 19.19 | 0 | 4.39 to 4.89 |
   | fs_hot | B | -0.5 | 65 / 65 | - / 6.16 | 12.75 / 12.73 | 6.48 / 6.04 | 0 | 4.37 to 5.13 |
   | fs_hot | B | +0.5 | 191 / 191 | - / 6.16 | 13.53 / 13.51 | 6.49 / 6.08 | 0 | 4.37 to 5.13 |

   Every point holds: ones within one of the old count (equal wherever the old count is known),
   power within 0.27 % at tt, int1_vocm within 0.43 mV, int2_vocm within 0.88 mV, no wrong
   decision. model_match on the same setting (`signoff sim signoff/botdelta.toml model_match
   --corner tt` at b5bfc9f) reads err_pct 0.239 / 0.134 % (Mode A / B) against 0.284 / 0.176 % in
   the run at 37aed75, with the int1 tables of its own run (item 16 moved c1).

   The clean-clone CI at c9a192a (`HOME=$(mktemp -d) CI=true bash .ci/run`, nothing else on the
   machine) took 1961 s against 6267 s at 9908eb4; its 20 mod runs printed the same ones, power and
   output CMs as the batch above, no wrong decision, and p1's rise inside the window at every
   point. `signoff run signoff/botdelta.toml` spent 1650 s on its rows and 161 s on its faults.

Items 25 to 35 were made on the cell of 808e013 with `signoff sim signoff/botdelta.toml BENCH
--corner C [--schematic] -j 2`, or on stand-ins in tests/cases where they say so.

25. **int1_loop: gp was not in the held operating point (D4).** The deck of 3af1388 on the new
   cell passed at tt (pm_deg 85.9 / 89.5), but a copy that printed gpp showed it 11 mV lower in
   the held point than at the transient's end, unseen by the check, and T at 1 Hz read 45.5 dB
   against 49.1 dB with the gates held. Fix: each sp to gpp and sn to gpn voltage held through
   1 GOhm like the CIs, gpp and gpn in the 5 mV check, each level within 1 mV over the last cycle;
   dvop_mv 0.089 / 0.204 mV at tt.
26. **int1_loop: the holds carried the hot corners' junction leakage.** At fs_hot the held point
   moved 7.76 / 7.93 mV (Mode A / B, schematic and extracted alike) against the 5 mV check: 7.6 pA
   through the CI hold (the summing node's junctions, 3.85 pA on the cell of the third landing,
   and the battery switches') and 2.8 pA through the gp hold. Regular-Vt switches on the phi1 side
   of the battery moved it only to 6.7 mV (diagnostic copies, not kept). Fix: after the first
   operating point each hold's source is set for the drop across its 1 GOhm, and the point is
   solved again; at fs_hot hold_corr_mv reads 7.5 / 7.7 mV, dvop_mv 0.084 / 0.044 mV and pm_deg
   87.5 / 89.9 deg on the extracted block. A drop over 20 mV fails the run.
27. **int1_ratio: a floating gp sat where leakage put it (D5).** With the deck of 3af1388 the
   operating point put gpp at 0.386 V against sp at 0.9 V, the PMOS in triode, and err_pct read
   0.637 % at tt (schematic). Holding the gates 20 mV above the summing nodes gave 0.082 %, but at
   fs_hot (schematic) one half's drain-gate charge came out at -1.27 fF, since the held gate
   left the PMOS far from its operating point and the header node moved with the output step.
   Fix: a DC sweep finds vctl at the outputs' balance, vctl is held there and the gates at vctl -
   vcm above the summing nodes: err_pct 0.058 % at fs_hot (schematic) and 0.026 % at tt
   (extracted), the halves within 0.002 of each other. The charge meters, integrators with no DC
   path, are switched off for the sweep.
28. **The model's noise run lost its plot.** The alpha_p AC runs before the .noise made ngspice
   name the noise spectrum's plot noise2, so `setplot noise1` failed. Fix: `setplot previous`.
29. **A missing gp node passes silently in ngspice.** `.ic` on a missing node is a warning, `save`
   of one is silent, and an element naming `xdut.gpp` at the top level makes a new node. Fix: each
   deck checks that the gate is reached (int1_loop refuses alpha_p outside 0.02 to 0.98,
   int1_ratio a drain-gate charge under 0.5 fF, the battery deck no charge at all, int1_start a
   failed measure of v(xdut.gpp)).
30. **Stand-ins of the level-shifted gate (tests/cases).** A gate reset through a behavioural
   source injected charge into the sp/gp pair and moved the stand-in's output CM by 335 mV; the
   stand-in now switches a battery as the cell does. A gate leak to ground could not show that gp
   is in the 5 mV check, since its current returns through both holds; the stand-in's leak runs
   from sp into gp, as a battery switch's does.
31. **alpha_p's check came before the loop's.** A dead amplifier failed as "no gp in the cell".
   Fix: the 0.1 Hz run through the CI holds gives 1/(1 + A), checked first with the loop's own
   message; alpha_p is corrected by it.
32. **int1_start: a level still moving.** The last sample is its own end value, so "never settles"
   needs a rule: 9999 when one of the last four samples is more than 1 mV from the last.
33. **int1_start: the level with vcm late (D2).** With vlate = 1 the supply and y rise while vcm
   is still at 0 V, so the battery charges to about y: the level reaches 1.11 V at cycle 21 in
   both modes and settles by cycle 53 (Mode A) and 44 (Mode B), to 11.6 / 30.1 mV at tt; with vcm
   on time it peaks at 0.128 / 0.118 V. D2's bound of about -0.1 to +0.45 V is not held while vcm
   is late; int1_startup_late is met (42 / 41 cycles at tt).
34. **The model's planted fault was no longer caught (G1, W3, W4).** With the new first integrator,
   int2_group2_pmos_short read sndr_a 70.5 dB at fs_hot, Mode A (limit 66; `signoff sim
   signoff/botdelta.toml model --corner fs_hot` on a copy with its patch applied), against 64.07 dB
   on the cell of the third landing, where int1's window had lowered that corner. Once bd_int2 is
   drawn its patch would reach no simulation at all. Fix: the patch is retired, and the new fault
   dac_int1_mux_tenfold_length draws bd_dac's int1 mux at L 1.5 for 0.15. The NMOS on vrefn still
   settle CS1's bottom plates in Mode A's phi2; the PMOS on vrefp, its source at 1.3 V, ramps them
   at a near-constant current and leaves the larger steps short, so int1 takes less charge than
   the equations say while the model's block runs (ideal phases, no DAC) do not see it.
   Hand estimate, made before planting: a side deck of one mux device, the bottom-plate switch and
   1 pF at tt (not kept) left 0.6 % of a 0.1 V step, 10.4 % of 0.6 V and 24 % of 0.78 V; the loop's
   charge balance then makes the replay drift by about 0.0075 u a cycle, a peak of 0.31 and an rms
   of 0.19 of full scale over the half-scale sine, against a swing of 1.36: model_match about 14 %
   in Mode A, the replay inside int1's table (peak near 0.87 against a reach near 1.1); Mode B
   settles. Measured (`signoff sim signoff/botdelta.toml model_match --corner tt -j 1` on a copy of
   the work tree with the patch applied, cells of 808e013): 27.67 % in Mode A, 0.477 % in Mode
   B (clean 1.331 % and 0.442 %), the replay from -0.629 to +1.008 against a reach of 1.116. A probe
   of the faulted deck (a 40-cycle sine, d1p and d1n saved; not kept) explains the factor of two:
   in the modulator the PMOS leaves 0.10 V of a 0.6 V step, 1.6 times the side deck's, and the
   plate still ramps when phi2 ends, so x1 lags into the next cycle and its swing falls to 1.12.
   The same slip makes the dac bench stop ("the DAC outputs did not change by 0.8 V"); the faults
   check runs model_match alone. model_match also prints a failing figure, err_pct = 100 with
   replay_left_table = 1, when the replay leaves the table while the transistor x1 stays inside
   (W3), so a stronger slip is still caught.
35. **model_match rose with the new first integrator.** Clean, at tt: 1.331 % (Mode A) and 0.442 %
   (Mode B) against 0.239 / 0.134 % on the cell of the third landing (limit 5 %), in the run of
   item 34. Not traced further: the PMOS takes 0.74 of a step within the phase and all of it at low
   frequency, which the s(x) table read at phi2's end does not separate.

## Crossings

Each block's shortest bench once outside the five locked corners (supply against temperature, and
tt with the kit's resistors and capacitors both high or both low), outside CI:
`signoff sim CONFIG BENCH --corner C [--at vdd=V]` from the project root on the cells of 21bdc98,
CONFIG a copy of signoff/botdelta.toml (not committed) with two more corners, tt_hh and tt_ll (tt,
1.8 V, 27 C, res and cap high / low). Worst value over both modes; bd_int1 extracted, the other
blocks from their netlists.

| bench: figure (limit) | ss 1.9 V -40 C | sf 1.9 V -40 C | ff 1.7 V 85 C | fs 1.7 V 85 C | tt_hh | tt_ll |
|---|---|---|---|---|---|---|
| int1_step: int1_gain (>= 40 dB) | 48.5 | 48.9 | 45.7 | 44.1 | 48.0 | 48.3 |
| int1_step: int1_window (>= 40 dB) | 47.8 | 48.1 | 13.9 | 5.9 | 42.2 | 42.2 |
| int2_step: int2_gain (>= 40 dB) | 45.5 | 45.5 | 43.2 | 42.0 | 45.3 | 45.3 |
| cmp: cmp_resolution (0 errors) | 0 | 0 | 0 | 0 | 0 | 0 |
| clk: clk_gap (>= 2 ns) | 3.08 | 2.94 | 3.63 | 3.98 | 3.52 | 3.52 |
| clk: clk_bp_delay (0.5 to 1 ns) | 0.70 to 0.77 | 0.65 to 0.70 | 0.63 to 0.68 | 0.76 to 0.77 | 0.65 to 0.70 | 0.65 to 0.70 |
| dac: dac_short (<= 1 uA) | 3.1e-6 | 2.6e-5 | 0.27 | 0.096 | 0.0052 | 0.0052 |
| dac: dac_settle (<= 64 ns) | 40.0 | 45.3 | 21.1 | 21.7 | 26.1 | 26.1 |

Every block works at the crossings. The one miss is int1_window at the hot corners with 1.7 V
(13.9 dB at ff, 5.9 dB at fs), the same cause as its open row at ff_hot and fs_hot (bd_int1 item
11), 3.6 to 4.8 dB lower than at 1.9 V; it is listed under that row, not made an own row. At ss and
sf with 1.9 V, signoff judged dac_short "not measured" (3.1e-6 and 2.6e-5 uA, which it reads as a
unit slip); the deck prints microamperes, and these are leakage currents of picoamperes.

### The model at the hot 1.7 V crossings

The model at fs and ff with 1.7 V, 85 C (the design review, "Review of the third landing", E4),
both modes: `make crossings` on the tree of commit c9a192a (the commit of the clean-clone CI run
named in the README), which runs `signoff sim signoff/botdelta.toml model --corner C --at vdd=1.7
--at mode=0,1 -j 1` for C = fs_hot and ff_hot into build/crossings. The composed header of each run
sets `.param vdd=1.7` and `.temp 85`, and every block deck of the model includes it after its own
lines. bd_int1 extracted, bd_int2 from its netlist.

| crossing, mode | sndr_db (limit) | peak | x1 peak / reach | x2 peak / reach | refused | int1_gain_db | int2_gain_db |
|---|---|---|---|---|---|---|---|
| fs 1.7 V, A | none (66 dB) | none | none | none | none | none | none |
| fs 1.7 V, B | 75.77 (72 dB) | -15 dBFS | 0.397 / 0.929 | 0.457 / 1.103 | -2, -1 dBFS (x1) | 44.36 | 42.06 |
| ff 1.7 V, A | 73.29 (66 dB) | -10 dBFS | 0.541 / 1.026 | 0.504 / 1.102 | -1 dBFS (x1) | 45.96 | 44.60 |
| ff 1.7 V, B | 78.80 (72 dB) | -12 dBFS | 0.471 / 1.026 | 0.481 / 1.103 | -1 dBFS (x1) | 45.63 | 43.21 |

At fs with 1.7 V, Mode A, the model gives no figure: its int1_step run stopped with "the ramp did
not reach +-0.37 V a side (it ran from -0.405599 to 0.368692 V)", so bd_int1's output saturates at
0.369 V a side there (0.92 of full scale), the same ceiling as int1_window's open row (bd_int1 item
11), and the model fails rather than run on a table int1_step refuses; `make crossings` exits 1
for it. The other three runs meet their rows, with x1 and x2 inside their tables at the peak. The
same target at 17c138d, before the ratio decks read their charges by meters (Benches 16), gave
75.91, 72.84 and 78.72 dB for the three runs with a figure, the same refusal at fs, Mode A, and -1
dBFS alone refused at fs, Mode B.

### The first integrator on its level-shifted PMOS gate at the crossings

bd_int1 redrawn for the level-shifted PMOS gate, extracted, the other blocks from their netlists:
`signoff sim signoff/botdelta.toml int1_step --corner C --at vdd=V -j 2` and `signoff sim
signoff/botdelta.toml model --corner C --at vdd=1.7 --at mode=0,1 -j 2` (the runs of `make
crossings`) on the cells of 808e013, Mode A / Mode B.

| crossing | int1_gain (dB) | int1_window (>= 40 dB) | model sndr_db (limit), peak |
|---|---|---|---|
| ss, 1.9 V, -40 C | 47.0 / 47.7 | 46.3 / 46.8 | |
| sf, 1.9 V, -40 C | 48.0 / 47.8 | 46.6 / 46.8 | |
| ff, 1.7 V, 85 C | 44.6 / 45.3 | 23.8 / 27.4 | 72.17 (66) at -8 dBFS / 76.63 (72) at -10 dBFS |
| fs, 1.7 V, 85 C | 43.7 / 44.8 | 21.4 / 25.5 | 71.95 (66) at -10 dBFS / 76.92 (72) at -10 dBFS |

The model now gives a figure at fs with 1.7 V in Mode A (none before), and all four model runs meet
their rows with no level refused at the peak. int1_window still misses at the hot 1.7 V crossings
(21.4 and 23.8 dB, against 5.9 and 13.9 dB on the cell of the third landing), where int1_drop
gives the PMOS's ceiling h - vdsat at 1.266 and 1.282 V against the 1.27 V of the window's top: at
85 C the lvt PMOS needs only 0.39 to 0.48 V of Vsg, and with 1.7 V the header's 0.25 to 0.28 V of
drop leaves too little above 1.27 V. It stands in signoff/pending as an own row. The way on is a
smaller header drop at the hot corners (a wider header, or a level a little above y - vcm), which
int1_drop can size; the cold corners keep 0.21 V of drop against a vdsat of 0.06 V.
