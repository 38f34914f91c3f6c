# M = 16 record at ff_hot

Run: `make m16-ff-hot` at 842986c, outside CI: one M = 16 row with full windows
(n_sig 1344) on transistors at ff_hot (channel_m16, four live columns at the
channel_full levels, the other 252 columns as extracted replica groups, logic
live), 235 minutes on one ngspice thread with CI sharing the machine for an hour;
then the model at the levels that row measured (channel_m16_model, at abd33ad,
block benches at ff_hot). The design of the transistor run predates the
junction-area rule (note "Junction areas of the MOS devices"), which moved block
figures at tt by less than 1 %; it was not rerun.

Row: 32 windows, d 34.86 counts, volts per count 1.0995 mV (131.94 V/ms), done at
about 200.7 us as the row time formula gives.

| live column | res | code | first windows' step | model code | model less transistors |
|---|---|---|---|---|---|
| 1 | -245 | -15.3125 | -17.24 mV | -16 | -0.6875 LSB |
| 2 | 4593 | 287.0625 | 315.77 mV | 287 | -0.0625 LSB |
| 3 | 9439 | 589.9375 | 649.10 mV | 590 | +0.0625 LSB |
| 4 | 14354 | 897.125 | 987.75 mV | 898 | +0.875 LSB |

The first samples' crossings agree within 0.16 count (signal less reset crossing,
model less transistors: -0.025, -0.120, -0.161, -0.111 counts). The codes differ by
up to 0.875 LSB because the column lines drift during the row and the model holds
each column at its first windows' level: over the 16 signal windows (172 us) the
live column lines rose by 0.27, 0.52, 1.03 and 2.63 mV, so the later samples of
column 4 cross about 2.4 counts earlier. The row measurement's code_error_lsb,
which compares res / 16 with the first windows' step, reads 1.26 LSB (column 4)
for the same reason. Neither is a row of the specification (codes are judged at
M = 2 and M = 1, and the agreement row at M = 1); both are recorded here as seen.

A - B droop (figures.py windows): over the 16 reset windows (12.8 us) every
column's reset crossing moved +0.008 count and A - B +0.024 mV. Over the signal
windows, column 1 (dark, its column line within 18 mV of its reset level) moved
its A - B by +0.120 mV while its column line rose 0.270 mV, which the column's
share of A (about 0.44) accounts for. Its signal crossing moved -0.187 count, of
which the column line's rise accounts for -0.246 count, leaving +0.06 count over
172 us: about 0.03 LSB between the centres of the reset and signal sums (95 us
apart), against the 0.25 LSB budget of the plan (row droop, offset bench:
0.0010 LSB over 93 us at ff_hot). Columns 2 to 4 moved 0.46, 0.52 and 0.63 count
more than their column lines explain, growing with the level, as a ramp slope
about 0.07 % steeper at the end of the row would; that part was not traced further.
