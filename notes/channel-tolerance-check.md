# channel_m2 at the sign-off's tolerances: codes 1.5 LSB apart

**Check.** `make tolerance-check` (review item L6) runs channel_m2 at tt twice
at once: as CI runs it (the deck's `.option xtrtol=7 reltol=1e-3`), and as a
copy of the deck with that line cut to `.option xtrtol=7`, so the sign-off's
`method=gear reltol=1e-4` holds with trtol 7 (the copy runs through
benches/recorded.toml, outside CI). scripts/compare_codes.py compares the
codes and passes within 0.25 LSB.

**Result (one run, tt, schematic, logic live, after the stiff FD reset).**

| column | code, CI deck | code, reltol 1e-4 | step_mv, CI / 1e-4 | error (LSB), CI / 1e-4 |
|---|---|---|---|---|
| 1 | -16 | -17.5 | -15.01 / -16.93 | -0.69 / -0.24 |
| 2 | -2 | -3.5 | -1.75 / -3.70 | -0.21 / +0.27 |
| 3 | 11 | 9.5 | 11.51 / 9.54 | -0.74 / -0.23 |
| 4 | 25 | 23.5 | 24.78 / 22.79 | -0.27 / +0.26 |

code_error_lsb 0.74 / 0.27, d_lsb 33.00 / 32.97, slope 117.665 / 117.666
V/ms. Run times 4 min 17 s (CI deck) and 6 min 4 s (reltol 1e-4).

**Verdict: fail.** Every code moved by -1.5 LSB. About 1.95 LSB of it is the
column step itself (every column 1.9-2.0 mV lower), that is the bench pixel's
switch charge on FD computed at the looser tolerance; the rest, 0.45-0.53 LSB
in every column, is in the conversion. The reltol 1e-4 run logged one d_cosim
message "XSPICE time is behind vtime" (3 ps, at 3.245 us, at a clock edge in
the second reset window); the CI run logged none. A uniform shift of one count
in res is 0.5 LSB at M = 2, so that message may explain the conversion's part;
it was not followed up. No run at a tighter setting (reltol 1e-5, or trtol 1)
was made, so whether 1e-4 has converged is not known.

## reltol 1e-4 against 1e-5, compared before quantization

**Check.** Codes move in whole counts, so comparing them hides a 0.3-count shift
and flags a 0.01-count one (review items C2 and C7). The row measurement now also
prints each live column's reset and signal crossings in counts (d from the first
reset window's opening, cross_s from the first signal window's) and its levels
over those windows. `make tolerance-check` runs channel_m2 at tt as CI runs it
(the sign-off's method=gear reltol=1e-4 with the deck's `.option xtrtol=7`) and a
copy whose option line reads `.option xtrtol=7 reltol=1e-5`, two runs at once.
scripts/compare_codes.py then compares d, cross_s and their difference in counts,
the levels in counts of the volts per count, and the volts per count as the shift
it makes over the row's widest crossing. Every shift must be within 0.02 count,
and the codes are printed beside without a verdict.

**Result (one run, tt, extracted core in the live and the replica columns, logic
live).** The runs took 11 min 11 s at reltol 1e-4 and 20 min 24 s at 1e-5, a
ratio of 1.82. They ran at once, and a channel_m2 run at ss_cold ran beside them
for the first 16 minutes.

| column | d (counts), 1e-4 / 1e-5 | cross_s (counts) | cross_s - d (counts) | colr_v (mV) | cols_v (mV) | code |
|---|---|---|---|---|---|---|
| 1 | 32.7097 / 32.7241 | 15.3806 / 15.2819 | -17.3291 / -17.4422 | 1747.338 / 1747.332 | 1764.264 / 1764.366 | -17 / -17 |
| 2 | 32.7097 / 32.7241 | 28.8932 / 28.7899 | -3.8165 / -3.9342 | 1747.338 / 1747.332 | 1751.038 / 1751.146 | -4 / -4 |
| 3 | 32.7097 / 32.7241 | 42.4212 / 42.3124 | 9.7115 / 9.5883 | 1747.338 / 1747.332 | 1737.800 / 1737.912 | 10 / 10 |
| 4 | 32.7097 / 32.7241 | 55.9723 / 55.8568 | 23.2626 / 23.1327 | 1747.338 / 1747.332 | 1724.549 / 1724.668 | 23.5 / 23 |

The volts per count read 0.976000 / 0.976008 mV (slope_v_per_ms 117.120 /
117.121), a shift of 0.0005 count over the widest crossing (55.97 counts).
code_error_lsb read 0.34 / 0.45 LSB.

| figure (1e-5 less 1e-4) | shift (counts) | worst |
|---|---|---|
| d | +0.0144 | every column |
| cross_s | -0.0987 to -0.1155 | column 4 |
| cross_s - d | -0.1131 to -0.1299 | column 4 |
| colr_v | -0.0061 (-6 uV) | every column |
| cols_v | +0.1045 to +0.1219 (+0.102 to +0.119 mV) | column 4 |
| volts per count | +0.0005 | |

**Verdict: fail.** At reltol 1e-5 the signal crossings moved by up to 0.13 count
from the CI deck's (cross_s - d in column 4), against the 0.02 count allowed, so
reltol 1e-4 has not converged to 0.02 count in this deck. The shift is in the
column line's signal level. It sits 0.10-0.12 mV higher at 1e-5 while the reset
level moved 6 uV, so every step is 0.11-0.13 count smaller, and the crossings
followed the steps. The crossing difference less the step over the volts per count
read +0.013, -0.026, -0.061 and -0.087 count at 1e-4 and +0.011, -0.026, -0.063 and
-0.088 count at 1e-5, so the conversion itself moved by at most 0.003 count. Of the
codes, column 4's moved by half an LSB (23.5 to 23, one sample a count lower), and
the others did not. The 1e-4 run logged one d_cosim message "XSPICE time is behind
vtime", the 1e-5 run none.

CI keeps reltol 1e-4 for its run time: channel_m2 at 1e-5 took 1.82 times as long.
Scaled by that ratio, channel_full (about 20 minutes at tt) would take about 36
minutes, an estimate that was not run. `make tolerance-check` is the recorded reltol
1e-5 run, and the shift above (up to 0.13 count, all but 0.003 count of it in the
column's signal level) is the figure to state beside any comparison made at the CI
decks' reltol.
