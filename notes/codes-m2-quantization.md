# codes_m2 at ss_cold: the count's quantization, not a gain error

Seen: codes_m2 reads 1.05 LSB at ss_cold (limit 2), with errors of -0.11, -0.31,
-0.63 and -1.05 LSB in columns 1 to 4 for column steps of -16.5 to +21.0 mV. The
error grows with the step, as a gain error of about 4% would make it (review item
C3).

Run: one `signoff sim signoff/pier_slope.toml channel_m2 --corner ss_cold --out
build/h1/c3` (15 min 50 s, beside the two runs of `make tolerance-check`),
extracted core in the live and the replica columns, logic live, at the channel
decks' reltol 1e-4. The row measurement printed each column's reset crossing d and
signal crossing cross_s, both in counts from the opening of the first reset and
first signal window, and its levels. The ramp measured 104.85 V/ms, so a count is
0.87375 mV.

| column | step (mV) | step / volts per count | d | cross_s | cross_s - d | cross_s - d less step / volts per count | res | code | error (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | -16.501 | -18.885 | 30.978 | 12.077 | -18.902 | -0.016 | -38 | -19 | -0.11 |
| 2 | -4.098 | -4.690 | 30.978 | 26.270 | -4.708 | -0.018 | -10 | -5 | -0.31 |
| 3 | 8.411 | 9.626 | 30.978 | 40.554 | 9.576 | -0.051 | 18 | 9 | -0.63 |
| 4 | 21.011 | 24.047 | 30.978 | 54.951 | 23.973 | -0.074 | 46 | 23 | -1.05 |

The crossings follow the column steps. In every column the signal crossing less the
reset crossing is within 0.074 count of the step over the volts per count (0.3% of
column 4's 24.05 counts), while a 4% gain error would put column 4 about 0.96 count
off. The conversion before the counter therefore has no gain error of the size the
codes suggest.

The codes are whole counts of these crossings. The reset crossings land 0.978 of a
count into count 30, and every code equals the signal crossing's whole counts less
31: -19, -5, 9 and 23. The reset sample is thus counted as 31, and each error is
about minus the signal crossing's fraction of a count (0.08, 0.27, 0.55 and 0.95 in
columns 1 to 4) plus the small unquantized part above. Those fractions happen to
rise with the step at these levels, so the errors line up like a gain error. All
four codes agree with one rule for both windows, in which a crossing counts as the
next whole count once it lies within 0.022 to 0.049 count of it. res is even in
every column.

For comparison, the CI run of channel_m2 at tt in `make tolerance-check` (note
"channel_m2 at the sign-off's tolerances: codes 1.5 LSB apart") put d at 32.710
counts, 0.71 into its count, and its unquantized differences within 0.087 count of
the steps, with code errors of -0.21 to +0.34 LSB.
