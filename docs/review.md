# botdelta review table

The project's own record of the findings of the design review of the plan (R1 to R7, "Design review
of the botdelta plan") and of the cases of the second review of the plan (filed with issue 4; S1
and S2 here): for each, the fix as built, the test or run that guards it, and its status in the
last recorded run, `signoff run signoff/botdelta.toml` at commit 48ff9a3 (build/signoff/botdelta,
spec/values.csv; the README's results table is made from the same run).
Status words: "guarded" (the named rows run in CI at every corner they name and pass), "open" (the
rows run and miss somewhere; each is in signoff/pending with its best figure), "not built" (the
part is a later step; in signoff/pending).

| finding | fix as built | guarded by | status |
|---|---|---|---|
| R1: the first integrator carries the input; its gain droop is unshaped distortion | bd_int1's inverter devices at L = 8 um (group 2) and 12 um (group 1), not the plan's 2 um: at about 0.4 V of Vds the lvt devices at 2 um were DIBL-limited (docs/design-notes.md, bd_int1, 1); Mode B switches off a whole finger group (header, footer and inverters) so current density and the window hold; int1_step sweeps the output over +-0.45 V a side and prints the s(x) table | own row int1_window (int1_step.gain_min_db >= 40 dB over +-0.37 V a side, five corners, both modes); the model's SNDR rows on the s(x) curve (not built) | open: met at tt (42.3 / 41.2 dB, Mode A / B); 20.8 dB at fs_hot Mode B, 28.1 at ff_hot, 32.1 at sf_cold, 35.1 at ss_cold |
| R2: slewing, not linear settling, sets the first integrator's current | a shared header and footer; 15.3 uA at tt in Mode A (inside the 8 to 20 uA budget) | own row int1_settle (int1_settle.unsettled_pct <= 0.1 % for xin = +-0.9 against the opposite decision, five corners, both modes; 10x-phi2 reference, fails on a dead block) | open: 1.67 % at tt Mode A (linear settling, tau near 36 ns), 0.109 % Mode B; 56.9 % and 91.2 % at ss_cold and sf_cold Mode A, where the current falls to 2.8 and 1.8 uA, under R2's 8 uA floor |
| R3: a level-shifting SC-CMFB leaves the output CM off vcm, and int2 rails | each CMFB integrates its error: Johns-Martin coupling and refresh capacitors whose dump reference Y is the output of an auto-zeroed SC integrator of (vout,cm - vcm) (S1) | own rows int1_vocm and int2_vocm (mod.int1_vocm_mv, mod.int2_vocm_mv <= 30 mV in the running modulator, five corners, both modes, both inputs) | open: tt 2.9 / 9.6 mV; int1 33.3 mV (ss_cold), 33.0 (sf_cold), 54.7 (fs_hot Mode B); int2 108 mV (ff_hot Mode B: leakage onto vctl), 30.7 (fs_hot Mode B) |
| R4: closing an integrator around itself adds a CM loop; settle figures passed dead blocks | int1_start, int2_start and int1_offset close the DM only, with E-sources; settle against absolute targets (CM within 30 mV of vcm, DM within 1 mV of its last value, 9999 when missed); int1_offset fails a run whose CM is off or whose DM still moves; the mod bench starts from a 20-cycle supply ramp and counts after 64 cycles | locked rows int1_startup, int2_startup, int1_offset, ones_density | method guarded: the start-up benches print 9999 where the CM misses (int1 fs_hot Mode B; int2 ff_hot and fs_hot Mode B), and ones_density is met at every corner; the start-up rows are open (pending) |
| R5: the skewed corners are the worst for an inverter amplifier | sf_cold and fs_hot are among the five locked corners | every transistor row runs at all five corners (CI, `signoff run`) | guarded: every locked transistor row ran at the five corners (power_a and int1_offset at tt, as locked); sf_cold and fs_hot hold most of the misses |
| R6: small-signal benches linearise about an undefined operating point | int1_loop and int2_loop run a 96-cycle clocked transient, hold vctl and the CI voltages with sources (CI through 1 GOhm), re-solve the operating point and fail if it moved by more than 5 mV, then take the phi2 return ratio with the real loads (the loop cannot be cut in a wire: docs/design-notes.md, Benches, 4) | locked rows int1_pm, int2_pm | int1_pm guarded (84.3 to 90.5 deg; held op within 3.8 mV); int2_pm open: the held op moves 9 to 86 mV at 6 of 10 runs (int2's CM is ill-conditioned in vctl, and leaks at the hot corners), so those runs fail; 89.2 to 91.1 deg where measured |
| R7: the ratio row measured the amplifier rather than the capacitors | int1_ratio as a charge measurement on the extracted block, sp/sn held by sources; input NMOS W (1 + 4.33 um a side) well under 10 um | locked row ci1_cs1_ratio | not built (layout is step 2; in signoff/pending) |
| S1 (case 1): a CMFB whose refresh capacitors dump onto a fixed reference Y only shares charge, so it cannot integrate its error | Y is the output of a small SC integrator of (vout,cm - vcm) around an auto-zeroed inverter (bd_int1: Cx 50 fF a side, Cf 250 fF; bd_int2: 15 fF, 100 fF), in both integrators; coupling and refresh capacitors kept | int1_vocm, int2_vocm; int1_start, int2_start (CM within 30 mV of vcm) | fixed: in int1_start and int2_start (inputs at vcm, same run) the settled output CM lies within 10 mV of vcm at every corner in both modes (not the case's 0.2 V), except int1 at fs_hot Mode B (50.8 mV) and int2 at ff_hot and fs_hot Mode B (104.9 and 31.1 mV), which stay open under R3 with the modulator's misses |
| S2 (case 2): Mode B leaves a tenth of the input device on, so offset sigma grows by sqrt(10) | the finger group left on in Mode B has 12 um2 of gate area per input NMOS (W = 1 um, L = 12 um) and 48 um2 per PMOS | locked row int1_offset at mode 1 (30 samples, schematic until the layout exists) | fixed on the schematic: sigma 1.59 mV in Mode B, 0.81 mV in Mode A (limit 4 mV); extraction is step 2 (int1_offset-extracted in signoff/pending) |
