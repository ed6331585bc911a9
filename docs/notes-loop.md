# Notes of helper "loop": int1_loop and int2_loop (rows int1_pm, int2_pm; design review R6)

Benches: benches/int1_loop.sp, benches/int2_loop.sp (one deck each, same control code). All figures
below are from the schematic (`signoff sim`, not a sign-off); each table names the command.

## Method as built

1. Clocked transient of 96 cycles at the steady {vdd}; inputs, dp and dn at vcm; phases from
   unit PULSE sources scaled by B-sources; loads: int1 0.22 pF to vcm a side (CS2, as the brief
   asks), int2 10 fF to vss a side (comparator). The run ends 5 ns before p2 falls (phi2).
   It fails ("Error:") if the output CM or vctl moved more than 1 mV over the last cycle.
2. The end values of outp, outn, sp, sn and vctl are read.
3. A source `hold` freezes the phases in phi2 (p2, p2d = vdd; p1, p1d = 0). vctl is held by a
   source through 1 Ohm; each CI by a source (the transient's sp - outp) in series with 1 GOhm
   across it. The holds are resistors of 1e18 Ohm during the transient, set by `alter` before
   `op`. The run fails if outp, outn, sp or sn sits more than 5 mV from its transient value
   (figure dvop_mv). In phi2 the other CMFB nodes need no hold: Cr is across outp and vctl, Cx
   between outp and g, g is shorted to y (the aux inverter biases itself). Only Cf's left plate
   cfl floats, and it reaches neither the amplifier nor the DM loop.
4. The loop can't be cut in a wire. The amplifier's gates, the CI top plates and the CS top-plate
   switch all sit on one net, sp, inside the cell, and outp is one net as well. So the
   "AC source in series with the CI top plate" trick, Middlebrook's double injection and Tian's
   probe all have nowhere to go.
   Instead, two AC runs inject a differential current (DC 0, so the operating point doesn't
   move), first sp -> sn and then outp -> outn. They give the differential two-port Z of the whole
   loop with its real loads. The amplifier is the only non-reciprocal element between the two
   ports. So the return ratio (Bode) for its transconductance gm(s) = y21 - y12 is
   T = -gm y12 / (y11 y22 - y12^2) = z12 (z12 - z21) / (z11 z22 - z12^2), with 1 + T = det Y / det Yp.
   The formula gives the same T when either injection is reversed. ugf_hz is the first fall of
   |T| through 1, interpolated in log f over 1 Hz to 1 GHz at 50 points a decade. pm_deg is
   180 + arg T there, with cph unwrapping the phase from DC. The run fails if T at 1 Hz is not a
   loop gain > 1 with |phase| < 45 deg, or if no crossing is found. pm_bare_deg takes the
   external load out (y22 - j w CL/2).
   The solver is the default, Sparse 1.3 (every log says "Using SPARSE 1.3").

Checks of the method:
- Algebra: on a model network (gm, gds, CS, CI, CL) the z-formula matches gm Zp12 (the return ratio)
  to 1e-13. With Cgd = 0 it matches Middlebrook's double injection at the gate wire exactly.
  With Cgd > 0 the wire-break loop gain differs at low frequency, because Cgd closes a local loop
  that the wire break doesn't open. Its phase margin comes out higher (93.8 vs 90.4 deg for
  Cgd = 0.3 pF), so the return ratio is the conservative one. (A 20-line numpy script, not kept.)
- T at 1 Hz is the DC loop gain with the 1 GOhm holds, that is A: 47.4 dB at int1 tt Mode A,
  against int1_step's gain_db of 46.5 dB.
- Time constant: at int2 ss_cold Mode A, the transient's last phi2 decays with a tail of
  tau = 158 ns (ratio 0.94 per 9.77 ns sample). The loop's ugf of 0.997 MHz (vtrim run below)
  gives 1/(2 pi ugf) = 160 ns.
- After `alter`, op shows p2 = p2d = 1.8, p1 = 0, p1db = 1.8, Rcip = 1e9 and Rctlh = 1
  (`print` in a debug copy of the deck, --schematic).

## Figures

int1_loop, the row as written:
`signoff sim signoff/botdelta.toml int1_loop --corner C -j 2 --out build/signoff/sim_loop_int1_loop[_C]`
(no suffix at tt)

| corner | mode | pm_deg | ugf_hz | pm_bare_deg | dvop_mv | vctl_v | vocm_v |
|---|---|---|---|---|---|---|---|
| tt | A | 84.95 | 3.60e6 | 84.51 | 0.006 | 0.722 | 0.898 |
| tt | B | 89.20 | 4.55e5 | 89.12 | 0.017 | 0.742 | 0.900 |
| ss_cold | A | 88.70 | 1.64e6 | 88.56 | 0.22 | 0.612 | 0.895 |
| ss_cold | B | 90.52 | 2.29e5 | 90.57 | 0.24 | 0.618 | 0.899 |
| ff_hot | A | 84.27 | 4.14e6 | 83.70 | 3.80 | 1.057 | 0.908 |
| ff_hot | B | 89.21 | 5.21e5 | 89.10 | 2.77 | 1.101 | 0.914 |
| sf_cold | A | 87.94 | 1.03e6 | 87.75 | 0.87 | 0.521 | 0.896 |
| sf_cold | B | 90.05 | 1.47e5 | 90.05 | 0.31 | 0.511 | 0.899 |
| fs_hot | A | 84.35 | 3.70e6 | 83.80 | 3.73 | 1.204 | 0.912 |
| fs_hot | B | 89.34 | 4.41e5 | 89.22 | 2.34 | 1.268 | 0.953 |

int2_loop, the row as written:
`signoff sim signoff/botdelta.toml int2_loop --corner C -j 2 --out build/signoff/sim_loop_int2_loop[_C]`

| corner | mode | pm_deg | ugf_hz | dvop_mv |
|---|---|---|---|---|
| tt | A | 89.20 | 7.43e6 | 0.29 |
| tt | B | 90.56 | 1.22e6 | 2.95 |
| ss_cold | A | none: "held operating point moved 15.6 mV" | | |
| ss_cold | B | 91.13 | 2.85e5 | 1.33 |
| ff_hot | A | none: 8.8 mV | | |
| ff_hot | B | none: 86.4 mV | | |
| sf_cold | A | none: 15.0 mV | | |
| sf_cold | B | 90.71 | 3.17e5 | 0.39 |
| fs_hot | A | none: 16.7 mV | | |
| fs_hot | B | none: 57.7 mV | | |

int2_loop, diagnosis with the vctl source trimmed (not the row):
`signoff sim signoff/botdelta.toml int2_loop --corner C -j 2 --at vtrim=1 --out build/signoff/sim_loop_int2_loop_trim_C`

| corner | mode | pm_deg | ugf_hz | trim_mv | dvop_mv | vocm_v |
|---|---|---|---|---|---|---|
| tt | A | 89.20 | 7.43e6 | -0.003 | 0.03 | 0.902 |
| tt | B | 90.56 | 1.22e6 | -0.054 | 0.01 | 0.902 |
| ss_cold | A | 90.10 | 9.97e5 | -0.586 | 0.29 | 0.896 |
| ss_cold | B | 91.12 | 2.84e5 | -0.024 | 0.32 | 0.901 |
| ff_hot | A | 88.12 | 1.46e7 | -0.133 | 0.77 | 0.898 |
| ff_hot | B | 90.58 | 1.99e6 | -5.745 | 0.76 | 0.793 |
| sf_cold | A | 89.61 | 1.10e6 | -0.842 | 0.30 | 0.902 |
| sf_cold | B | 90.71 | 3.17e5 | -0.010 | 0.29 | 0.904 |
| fs_hot | A | 88.36 | 1.36e7 | -0.282 | 0.75 | 0.893 |
| fs_hot | B | 90.53 | 1.93e6 | -5.834 | 0.74 | 0.868 |

Every phase margin measured is between 84 and 91 deg, against a limit of 60. Where int2's held
op fails, the reason is the CM operating point, not the DM loop (next section).

## Design failures (cause and fix)

1. Vectors made with `let` after the transient were gone in the op plot ("vector op_t is not
   available"). Cause: `let` vectors belong to the current plot, and each analysis opens a new
   one. Fix: carry scalars over in `set` variables.
   The first `dvop` then read 3000 mV: `vector(4)` holds 0..3, and the failed lets left it
   unchanged. Fix: start it at 1 V, which fails.
2. `ac1.z11` was not found once extra `op` runs came before the AC. Cause: plot numbers count all
   analyses (tran1, op2, ..., ac9). Fix: `set acp = $curplot` after the first AC, and read
   `{$acp}.z11`.
3. int1_loop at ss_cold and sf_cold was "not settled" after 64 cycles (output CM moving 1.4 to
   12 mV a cycle). Cause: at t = 0 every switch is open, and the initial solution left vctl at
   -0.33 V. The CMFB then took more than 64 cycles to recover. Fix: .ic on sp, sn, outp, outn,
   vctl, g, y, cfl at vcm, and 96 cycles. The CMFB then rings with a period of about 25 cycles
   and is settled (< 1 mV a cycle) by about cycle 50 at every corner. The output CM's move over
   the last cycle (dcm_mv) is now at most 0.008 mV in int1 and 0.17 mV in int2 (sf_cold B).
4. int2_loop fails its held-op check at 6 of the 10 corner-modes (table above). Not fixed: the
   bench follows R6 as written, and the lead decides. Two causes:
   a. The CM is ill-conditioned in vctl. With the CIs and vctl held, int2's output CM moves
      30 to 90 mV per mV of vctl. Measured with vctl_t -+0.5 mV in a debug copy: tt A 88 mV/mV,
      tt B 54, ss_cold A 30, ff_hot A 60. vctl floats in phi2 and is still settling at phi2's end,
      by 0.13 to 0.84 mV (the trim column; tau about 160 ns against a 190 ns phi2 at ss_cold A).
      Holding it by 0.6 mV off its asymptote puts the held CM 15 mV off. With vctl trimmed by
      that much, the op lands within 0.3 mV.
   b. At ff_hot and fs_hot, leakage from the mode switches charges the floating vctl. In a
      `--schematic` op at ff_hot, the vctl source supplies 8.36 nA in Mode B: XGHP (pfet_01v8
      0.84/0.15, vctl to vh2 = vdd, gate at vdd) leaks 8.36 nA. In Mode A it supplies 1.8 nA, and
      1.7 nA of that flows through the closed XGHN into vh2. That current can only go to vdd
      through XGHU, which is off, so presumably XGHU leaks it (its current was not printed). The CMFB answers each cycle with a
      large CM error; the needed trim is 5.7 to 5.8 mV in Mode B.
   Tried and rejected: freezing the last phi2 for two more periods before measuring. That passes
   the cold corners, but at ff_hot Mode B the leakage moves outp by -0.55 V and vctl by +0.12 V in
   the 7.8 us extension.
   Left for the lead: the deck parameter vtrim (default 0). `--at vtrim=1` trims the vctl source
   with a 4-step secant search until the held output CM equals the transient's, fails above a
   10 mV trim, and prints trim_mv. Adopting it would change R6's method (architecture.md), so it is
   not in the row.

## Findings on the cells, with evidence (the cells are not changed)

- Linear settling in phi2 at the cold corners, Mode A. tau = 1/(2 pi ugf):
  - int1: 97 ns at ss_cold and 155 ns at sf_cold, against p2's high time of about 190 ns.
    e^(-190/tau) is 14 % and 29 % unsettled.
  - int2: 160 ns at ss_cold and 144 ns at sf_cold.

  At tt, int1's ugf is 3.6 MHz (tau 44 ns) and int2's is 7.4 MHz (21 ns). int2's ugf spans
  1.0 MHz (ss_cold) to 14.6 MHz (ff_hot) in Mode A, because its regular-Vt header and footer run
  at low overdrive. This is worth comparing with int1_settle (R2, <= 0.1 %) at sf_cold and
  ss_cold. The loop gain is linear, so slewing comes on top.
- Output CM at phi2's end, block bench, inputs at vcm:
  - int2: 0.793 V at ff_hot Mode B (-107 mV) and 0.868 V at fs_hot Mode B (-32 mV), the vctl
    leakage above.
  - int1: 0.953 V at fs_hot Mode B (+53 mV).

  The 30 mV limit of int1_vocm and int2_vocm applies to the modulator, so these rows are at risk
  there. A likely fix is to cut the mode-switch leakage onto vctl (longer L or stacked devices in
  XGHU, XGHN/XGHP, XGFD, XGFN/XGFP).
- int1's 1 GOhm CI hold carries the summing node's leakage: 3.85 pA at ff_hot, so outp sits
  3.8 mV off (dvop_mv 3.80 at ff_hot and 3.73 at fs_hot, against 5). Mismatch or extracted
  junctions may push it over. The source is the leakage, not the op. Possible fixes are a smaller
  hold resistor or correcting the source by the measured I R; the choice is the lead's (R6 names
  1 GOhm).
- int1's real load in phi2: there CS2 is switched to int2's DAC, so int1 sees only switch
  junctions. The brief's 0.22 pF is a phi1 load. pm_bare_deg (83.7 to 90.6 deg) covers the
  lighter case.
- Quasi-static models: the kit sets acnqsmod = 0 and xpart = 0 (40/60). At tt Mode A the group-2
  PMOS of int1 (17.3/8) has fT = gm/(2 pi Cgg) = 36.5 uS / (2 pi 0.754 pF) = 7.7 MHz, and the
  group-1 PMOS (4/12) has 3.4 MHz, against a loop ugf of 3.6 MHz. The first-order lag of the
  transadmittance is in the 40/60 charge model; the non-quasi-static rest is not modelled.
  Values are from `print @m.xdut.xp2p...[gm]` and `[cgg]` in a `--schematic` debug copy at tt.

## tool:

Nothing found wrong in signoff. As in int1_step, each `meas` result (op_e, on_e, ctl_e) shows up
as a printed figure in signoff sim's summary. They are used only inside the deck.
