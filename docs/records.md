# botdelta long records

The model's long records are too long for CI: 61 input levels from -60 to 0 dBFS in 1 dB steps,
2^18 points a spectrum (the sine on bin 211 in Mode A, 113 in Mode B), each on the block runs of
its own corner. `make records` runs them at tt and at fs_hot, the corner with the lowest peak
SNDR in both modes in the short records. The figures below are from `make records` at commit
94cdf6a (bd_int1 extracted, bd_int2 schematic; build/records, not kept).
These records predate the model's refusal of a level at which x1 or x2 leaves its s(x) table's
reach (design notes, Benches 18), and were not run again since. In its short records the model of
today refuses -1 dBFS at tt and fs_hot, where x1 leaves int1's table (Benches 18), so the figures
at -1 and 0 dBFS below rest on the extended table of that time.

| corner, mode | peak SNDR | at | without noise | ideal loop | limit | |
|---|---|---|---|---|---|---|
| tt, Mode A | 79.5 dB | -4 dBFS | 80.1 dB | 80.5 dB | 66 dB (stretch 70) | met |
| fs_hot, Mode A | 72.4 dB | -10 dBFS | 72.9 dB | 80.5 dB | 66 dB (stretch 70) | met |
| tt, Mode B | 85.3 dB | -6 dBFS | 90.2 dB | 93.4 dB | 72 dB | met |
| fs_hot, Mode B | 78.0 dB | -12 dBFS | 82.9 dB | 93.4 dB | 72 dB | met |

SNDR against input level (dB):

| level (dBFS) | -60 | -40 | -20 | -12 | -10 | -8 | -6 | -4 | -3 | -2 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, Mode A | 18.8 | 37.3 | 61.3 | 69.6 | 71.8 | 75.8 | 77.3 | 79.5 | 79.1 | 78.2 | 75.7 | 55.0 |
| fs_hot, Mode A | 18.3 | 36.8 | 61.3 | 70.5 | 72.4 | 66.0 | 59.5 | 50.8 | 46.2 | 41.7 | 37.5 | 33.9 |
| tt, Mode B | 25.7 | 49.9 | 71.2 | 79.1 | 81.2 | 84.0 | 85.3 | 82.5 | 79.9 | 76.4 | 72.1 | 60.0 |
| fs_hot, Mode B | 25.9 | 48.5 | 70.5 | 78.0 | 74.6 | 68.0 | 61.1 | 52.5 | 47.8 | 43.0 | 38.5 | 34.5 |

At fs_hot the first amplifier's window (int1_window, 9.5 dB of least gain over +-0.37 V a side,
on signoff/pending) sets the curve above -10 dBFS in both modes: x1 carries the input, and the
droop of s1(x) beyond about 0.3 V a side is unshaped distortion. The peak moves down to -10 and
-12 dBFS and still meets both limits, as design review C4 expected. SNDR stays at or above the
limit from -15 to -9 dBFS at fs_hot against -14 to -1 dBFS at tt in Mode A (66 dB), and from -18 to
-10 dBFS against -18 to -1 dBFS in Mode B (72 dB): at the hot skew corner the top 8 to 9 dB of the
input range is lost to the first amplifier's window.

At tt in Mode B the model's own noise parts (kT/C 7.9 uV, first amplifier white 3.5 uV and
flicker 8.2 uV in band, from the .noise estimate) and the distortion of s1(x) (90.2 dB without
noise) leave 85.3 dB, 8 dB under the ideal loop. Below -40 dBFS the ideal loop shows idle-tone
behaviour (37 dB at -60 dBFS in Mode A, above the 19 dB of the full model), because it carries
no noise to dither it.
