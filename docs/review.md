# botdelta review table

The project's own record of the findings of the design review of the plan (R1 to R7, "Design review
of the botdelta plan") and of the cases of the second review of the plan (issue 4, S1 and S2): for
each, the fix as built, the test or run that guards it, and its status in the last recorded run.
Status words: "guarded" (the named row runs in CI and passes), "open" (the row runs and misses;
it is in signoff/pending with its best figure), "not built" (the part is a later step; in
signoff/pending).

| finding | fix as built | guarded by | status |
|---|---|---|---|
| R1: the first integrator carries the input; its gain droop is unshaped distortion | bd_int1's input NMOS at L = 2 um; Mode B switches off whole finger groups (header, footer and inverters), so current density and the window hold; int1_step sweeps the output over +-0.45 V a side and prints the s(x) table | own row int1_window (int1_step.gain_min_db >= 40 dB over +-0.37 V a side, five corners, both modes); the model's SNDR rows on the s(x) curve (not built) | STATUS_R1 |
| R2: slewing, not linear settling, sets the first integrator's current | tail current sized to the slewing floor at the weakest corner | own row int1_settle (int1_settle.unsettled_pct <= 0.1 for xin = +-0.9 against the opposite decision, five corners, both modes) | STATUS_R2 |
| R3: a level-shifting SC-CMFB leaves the output CM off vcm, and int2 rails | each CMFB integrates its error: Johns-Martin coupling and refresh capacitors whose dump reference is the output of an auto-zeroed SC integrator of (vout,cm - vcm) (see S1) | own rows int1_vocm and int2_vocm (mod.int1_vocm_mv, mod.int2_vocm_mv <= 30 mV in the running modulator, five corners, both modes) | STATUS_R3 |
| R4: closing an integrator around itself adds a CM loop; settle figures passed dead blocks | int1_start, int2_start and int1_offset close the DM only, with E-sources; settle against absolute targets (CM within 30 mV of vcm, DM within 1 mV of its last value, 9999 when missed); the mod bench starts from a 20-cycle supply ramp and counts after 64 cycles | locked rows int1_startup, int2_startup, int1_offset, ones_density | STATUS_R4 |
| R5: the skewed corners are the worst for an inverter amplifier | sf_cold and fs_hot are among the five locked corners | every transistor row runs at all five corners (CI, signoff run) | STATUS_R5 |
| R6: small-signal benches linearise about an undefined operating point | int1_loop and int2_loop run a clocked transient, hold vctl and the CI voltages with sources, re-solve the operating point and fail if it moved by more than 5 mV, then take the phi2 loop gain | locked rows int1_pm, int2_pm | STATUS_R6 |
| R7: the ratio row measured the amplifier rather than the capacitors | int1_ratio as a charge measurement on the extracted block, sp/sn held by sources | locked row ci1_cs1_ratio | not built (layout is step 2; in signoff/pending) |
| S1 (issue 4, case 1): a CMFB whose refresh capacitors dump onto a fixed reference Y only shares charge, so it cannot integrate its error | Y is the output of a small SC integrator of (vout,cm - vcm) around an auto-zeroed lvt inverter; coupling and refresh capacitors kept | int1_vocm, int2_vocm at five corners; int1_start, int2_start | STATUS_S1 |
| S2 (issue 4, case 2): Mode B leaves a tenth of the input device on, so offset sigma grows by sqrt(10) | the finger group left on in Mode B keeps at least 10 um2 of gate area per input device | locked row int1_offset at mode 1 (30 samples, schematic until the layout exists) | STATUS_S2 |
