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
