# Notes of helper "start": benches int2_start and int1_settle

Files: benches/int2_start.sp (row int2_startup, locked), benches/int1_settle.sp (own row
int1_settle, design review R2). Every figure below comes from `signoff sim` on the schematics
(cells as of commit 11b1aa9). The out folder sits under build/signoff/.

## int2_start (row int2_startup: settle_cycles <= 64)

The method of int1_start, line for line: VDD ramps 0 to vdd in 20 cycles with the phases from
B-sources following it; the DM loop is closed by E-sources; dp = dn = vcm; 120 cycles; each sample is
taken 1 ns before p2 falls. The absolute targets are |CM - vcm| <= 30 mV and |DM - last DM| <= 1 mV,
with 9999 when the last sample misses. The only changes are the DUT (bd_int2) and the load: the
comparator input (10 fF a side) plus 10 fF of wire, so 20 fF from each output to vss.

| corner | mode | settle_cycles | vocm_mv | vdm_mv | command (out folder) |
|---|---|---|---|---|---|
| tt | A | 26 | 1.87 | 0 | `signoff sim signoff/botdelta.toml int2_start --corner tt -j 2 --out build/signoff/sim_start_int2_start` |
| tt | B | 26 | 1.85 | 0 | same run |
| ss_cold | A / B | 31 / 24 | 4.26 / 1.02 | 0 | `signoff sim signoff/botdelta.toml int2_start --corner ss_cold,ff_hot,sf_cold,fs_hot --at mode=0,1 -j 2 --out build/signoff/sim_start_int2_start_corners` |
| ff_hot | A / B | 27 / **9999** | 2.20 / **104.9** | 0 | same run |
| sf_cold | A / B | 39 / 27 | 2.22 / 4.44 | 0 | same run |
| fs_hot | A / B | 28 / **9999** | 7.21 / **31.1** | 0 | same run |

### Failure: int2_startup misses at ff_hot and fs_hot in Mode B (cell fault, for the lead)
- Seen: at ff_hot in Mode B the output CM settles to 0.795 V, 105 mV below vcm, and stays there
  from cycle 30 to cycle 120. At fs_hot it stays 31 mV off. Both print 9999.
- Evidence: a diagnostic copy of the deck printed the CMFB nodes every 6 cycles at ff_hot and
  tt, Mode B (the copy was removed and the deck restored afterwards). At ff_hot the CMFB integrator
  saturates. Its output Y at the end of phi1 sits at 0.188 V (0.689 V at tt), and the aux inverter
  input g rests 16 mV above the auto-zero level (0.677 V against 0.661 V), so the integrator has left
  its high-gain region. Even so, vctl sits at 0.798 V at the end of phi1 (0.692 V at tt) and does not
  move: the loop wants vctl lower and cannot get it there. Mode A at the same corners settles
  (27, 28 cycles).
- Likely cause (not proven): leakage onto vctl in Mode B. In Mode B the mode-switch TGs XGHN/XGHP
  (vctl to vh2 = vdd) and XGFN/XGFP (vctl to vf2 = 0) are off. They are short-L regular devices, so
  at 85 C and ff/fs they leak vctl toward vdd. Only 2 x 25 fF of Cr refreshes vctl, once per 3.9 us
  cycle. Mode A holds because those TGs are on and its cycle is ten times shorter. Mode B at tt,
  ss_cold and sf_cold holds because leakage is low there. A test for the cell's owner: the same run
  with the leakage path removed (for example vh2/vf2 held at vctl in Mode B).
- Fix: none made (the cells are not mine). The lead decides.

Note on the method: with no mismatch the block is symmetric, so the DM stays at exactly 0
(vdm_mv = 0) and, at nominal, the DM target is met without doing anything. Only the CM target
actually tests start-up here, as it does in int1_start. A mismatch sample would exercise the DM
closure.

## int1_settle (own row int1_settle: unsettled_pct <= 0.1, R2)

Method ("normal vs 10x phi2"), with both input signs in one deck (xin is not a deck parameter, so
the row needs only `at = {mode = [0, 1]}`). Four bd_int1 copies start from .ic at vcm. They run
64 cycles with inp = inn = dp = dn = vcm. The inputs step to +-0.36 V a side in mid-phi2 of cycle 63,
and dp/dn move to the opposite decision's DAC levels in mid-phi1 of cycle 63. Cycle 64's phi2
integrates the step: the CS1 bottom plates step by 0.76 V a side, and the ideal DM output change is
0.2 x 1.52 = 304 mV. For each sign, the "long" copy is identical except that cycle 64's p2/p2d last
ten times as long. dV is the output DM 1 ns before its own p2 falls, minus the same at the end of
cycle 63. unsettled_pct = 100 |dVn - dVl| / |dVl|, the worse of the two signs. The deck fails
(Error) if the start CM is more than 30 mV off, or if dV_long is more than 10 % off the ideal
charge. Without that check a dead block would print 0 % unsettled.

The reference is valid. At tt Mode A the long copy's DM is flat to 0.01 mV from 450 ns to the end
of its 1.9 us phi2 (diagnostic trace). dV_long = 301.95 mV, which is 0.67 % below ideal (finite
gain and summing-node parasitics), the same at every corner and mode run.

Load: int2's CS2 (0.22 pF a side) is switched on the output in phi1 only (ideal switches, 1 kOhm),
as in bd_mod. In phi2 int2's CS2 goes to its DAC level, so int1's output drives only CI1 and its own
parasitics.

| corner | mode | unsettled_pct | per-copy supply current (diagnostic) | command (out folder) |
|---|---|---|---|---|
| tt | A | **1.67** | 15.3 uA | `signoff sim signoff/botdelta.toml int1_settle --corner tt --at mode=0,1 -j 2 --out build/signoff/sim_start_int1_settle` |
| tt | B | **0.109** | 2.07 uA | same run |
| ss_cold | A | **56.9** | 2.82 uA | `signoff sim signoff/botdelta.toml int1_settle --corner ss_cold --at mode=0,1 -j 2 --out build/signoff/sim_start_int1_settle_ss_cold` |
| ss_cold | B | **29.7** | 0.41 uA | same run |
| sf_cold | A | **91.2** | 1.76 uA | `signoff sim signoff/botdelta.toml int1_settle --corner sf_cold --at mode=0,1 -j 2 --out build/signoff/sim_start_int1_settle_sf_cold` |
| sf_cold | B | **64.9** | 0.27 uA | same run |

The two signs give the same figure to 4 digits (the block is symmetric). The ss_cold and sf_cold
runs used the deck before two comment lines were changed (the title, and the load note in the
header); the netlist and the .control block are identical. The current column came from a
diagnostic copy: mean i(vdd) over cycles 50 to 60 divided by 4. That copy was removed afterwards.

### Failure 1: bd_int1 misses 0.1 % at tt in Mode A (1.67 %), by linear settling
- Cause: the slewing part is over by about 60 ns. After that the error falls by a factor of 2.4
  every 31.7 ns, so tau is about 36 ns, against a phi2 of 190 ns: about 5 tau of linear settling is
  left, where 0.1 % needs about 7. That tau means gm is about 50 uS a side against a C_eff of about
  1.4 pF (CI1 in series with CS1 plus the 0.53 pF wire/bottom-plate load). The block draws 15.3 uA
  at tt, within its budget, but its L = 8 and 12 um devices give little gm per uA. Mode B (0.109 %)
  misses narrowly: there tau is about 243 ns against a 1.95 us phi2. Mode B's current is 1/7.5 of
  Mode A's while its clock is 1/10, so it has relatively more time.
- Fix: none made (cells are not mine). The options are the cell owner's: more gm per uA, more
  current, or less output load.

### Failure 2: bd_int1 at ss_cold and sf_cold: 30 % to 91 %, by slewing on a collapsed current
- Cause: the supply current falls from 15.3 uA (tt) to 2.8 uA (ss_cold) and 1.76 uA (sf_cold) in
  Mode A, and from 2.07 uA to 0.41 / 0.27 uA in Mode B. R2 asks for at least 8 uA (Mode A) and
  0.8 uA (Mode B) at the weakest corner. At ss_cold the header node h2 sits at 1.687 V (vdd 1.7 V),
  so the header is fully on, and the current is set by the weak lvt PMOS at its 0.9 V trip point.
  At the start of phi2 the summing nodes jump by +-0.27 V and the output DM is kicked to -416 mV
  (through CI1), then it slews. By the sample 1 ns before p2 falls, the normal copy has moved only
  130 mV (ss_cold) or 27 mV (sf_cold) of the 302 mV. This is the case design review R2 describes.
- Fix: none made. The cell has to hold its tail current at the cold corners (R2's sizing).

### Bench slip fixed during the work
- The first draft wired the +0.9 copies' dn port to the -0.9 copies' dp source (dpn). Both sources
  carry vrefp after the step, so the numbers did not change, but the netlist was wrong. It is fixed:
  dn = dnp.
- The first draft used int1_start's fixed 0.22 pF load on the outputs through phi2, which gave
  2.51 % at tt Mode A. In bd_mod, CS2 is off int1's output during phi2, so the deck now switches
  it (1.67 %). The fixed load is the more pessimistic one. If the lead wants it back, it is one
  block of 8 capacitors.

## Left open
- The int1_settle row is not in signoff/botdelta.toml yet (I may not edit it). Suggested:
  `[[spec]] name = "int1_settle", figure = "int1_settle.unsettled_pct", max = 0.1, unit = "%",
  at = {mode = [0, 1]}, cell = "bd_int1"`. It fails today at every corner run, in both modes.
- int1_settle was not run at ff_hot or fs_hot. int2_start's Mode B misses at ff_hot and fs_hot are
  above.
- Commit 11b1aa9 swept in a diagnostic snapshot of benches/int1_settle.sp: it has extra saves, the
  fixed load, the dn slip and a DIAG trace block. The working copy is the
  final deck. benches/int2_start.sp in that commit is the final one.
