# botdelta design notes

Each design failure met while building botdelta: what failed, its cause, and the fix. Figures name
the run that made them (`signoff sim signoff/botdelta.toml BENCH --corner C`, at the commit given,
or on an uncommitted first cut where it says so). Attempts at a limit that is still missed are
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
   loop's gain).
3. **CMFB reference settling in Mode A.** The auto-zeroed inverter that makes the CMFB's dump
   reference Y, sized for Mode B's current (about 0.15 uA), did not settle Y onto the refresh
   capacitors in Mode A's 190 ns phi1 and left about 13 mV of output CM error. Fix: a second
   finger of the auxiliary inverter, on in Mode A only (about 1 uA).

## bd_int2

1. **Gain at L = 2 um.** L = 2 um gave 39 to 41 dB in DC sweeps of the first cut. Fix: L = 3 um;
   int2_step at tt then gave gain_db 44.1 / 43.5 dB (Mode A / Mode B; same run as above).

## bd_clkgen

1. **Bottom-plate delay across corners.** p1d and p2d fall 0.46 ns after p1 and p2 at ss_cold and
   0.96 ns at sf_cold, against the architecture's 0.5 to 1 ns (`signoff sim signoff/botdelta.toml
   clk --corner ss_cold`, first cut recovered in commit 54574e8): the two lvt delay stages move
   with the lvt PMOS skew of the sf corner. Open: own rows clk_bp_delay_min and clk_bp_delay_max
   carry it (signoff/pending while missed).

## Benches

1. **mod: power measure.** `meas tran pavg avg par('-v(vdd)*i(vdd)')` fails in a control block
   (no such vector), which voided every mod run. Fix: the power as a vector first
   (`let pw = -v(vdd)*i(vdd)`), then `meas tran pavg avg pw`.
