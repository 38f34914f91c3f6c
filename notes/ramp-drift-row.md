# The drift of a long row is the comparator's, not the ramp's

Seen: the M = 16 record at ff_hot (note "M = 16 record at ff_hot") left columns
2-4 drifting by 0.46-0.63 count over the row beyond their column lines' rise,
growing with the level, as a ramp about 0.07 % steeper at the row's end would.

Bench ramp_drift (benches/ramp_drift.sp) runs the 16 reset windows and the 16
full ramps of an M = 16 row on the real ramp, bias, vrst path and ls_up drivers,
with three live columns held at fixed levels (steps of 0.02, 0.5 and 0.95 V) and
the other 253 columns as four replica groups. The column lines are ideal sources
behind 1 kohm, so nothing on them moves during the row. Runs at 41461ee,
`signoff sim signoff/pier_slope.toml ramp_drift --corner ff_hot --out build/rd_ff`
and the same at tt (14.8 and 14.6 minutes on one thread, two runs sharing the
machine with other work; repeated at 29e1ba0 with the same figures to the printed
digits, 13.0 and 13.1 minutes):

| figure | tt | ff_hot |
|---|---|---|
| slope change, full ramp 16 against 1 (1024 counts) | -0.0082 LSB | -0.0117 LSB |
| slope change, full ramp 16 against 2 | +0.0000 LSB | -0.0002 LSB |
| start level change, ramp 16 against 1 | +0.0077 LSB | +0.0079 LSB |
| vrst pad, before ramp 16 against ramp 1 | +5.7 uV | +5.8 uV |
| dark column (0.02 V), crossing change | +0.109 count | +0.108 count |
| mid-scale column (0.5 V), crossing change | +0.084 count | -0.118 count |
| near full scale (0.95 V), crossing change | -0.004 count | -0.331 count |
| part of these that the ramp explains | -0.007 to +0.004 count | -0.006 to +0.003 count |

The ramp does not drift. Its whole slope change is one step of -0.008 to -0.012
LSB between the first and the second full ramp, and full ramps 2 to 16 agree
within 0.0003 LSB. The crossings move by up to a third of a count, and the ramp's
own start and slope account for less than 0.01 count of that.

## Experiments

Copies in build/ at ff_hot. The ramp experiments are two-ramp rows (m_cms = 2),
the comparator ones four-ramp rows (m_cms = 4), each against its own baseline.

| variant | slope change, ramp 2 against 1 | crossing change, full ramp 4 against 1 (dark / mid / near full) |
|---|---|---|
| baseline (m_cms = 2) | -0.0103 LSB | |
| ramp on ideal vbp and vbpc | -0.0001 LSB | |
| vrst an ideal source at the pin | -0.0103 LSB | |
| baseline (m_cms = 4) | -0.0117 LSB | +0.061 / -0.030 / -0.080 count |
| gmin 1e-15 | -0.0117 LSB | +0.061 / -0.030 / -0.081 count |
| live comparators' A and B switches ideal | -0.0117 LSB | +0.063 / -0.030 / -0.081 count |
| live comparators' stage2 switch ideal | -0.0117 LSB | +0.059 / +0.002 / -0.007 count |
| all three switches ideal | -0.0117 LSB | +0.061 / +0.003 / -0.006 count |
| no replica groups (m_cms = 2, its own slope 135.8 V/ms) | -0.0104 LSB | |

At tt, four-ramp rows:

| variant | crossing change, full ramp 4 against 1 (dark / mid / near full) |
|---|---|
| baseline | +0.059 / +0.007 / -0.015 count |
| live comparators' stage2 switch ideal | +0.057 / +0.012 / -0.013 count |
| live comparators' A and B switches ideal | +0.060 / +0.012 / -0.012 count |

(ideal: an ngspice switch, 2 kohm on, 1e18 ohm off, in the live comparators'
extracted netlist; the replicas keep their transistors.)

The ramp's step between its first and second full ramp is the cascode gate line
vbpc: each reset drops the ramp by about 1.3 V within a few tens of ns, which
kicks vbpc through the 60 cascodes' overlap, and 32 clocks later the line is
still 13-16 mV from where 273 clocks of reset leave it before the first full ramp
(vbpc_change_uv). The current settles within the first counts of the ramp, so
the slope over counts 64 to 1088 moves by 0.01 LSB only, and it is the same for
every full ramp after the first.

The crossings' drift lives in the comparator. At ff_hot stage2's hold node g
moves by about -0.1 mV a ramp in the near-full column and by +0.02 mV a ramp in
the dark one (g sampled at each window's opening), and with stage2's auto-zero
switch made ideal the mid and near-full columns stop drifting. A column that
waits below its trip for most of each ramp holds its comparator output low, so
the off switch (gate at 0 V, source on out) sits at Vgs = 0 with g up to 1.5 V
above its source and leaks g down; a dark column holds out high and leaks g up
more slowly. The trip moves by the g step over the preamp's gain and alpha.
A - B at each window's opening stays within 0.2 mV (mostly the first ramp's
step), and making the A and B switches ideal changes nothing at ff_hot.

At tt neither switch matters. There the dark and mid-scale columns move later by
about 0.005 count a ramp (0.08 count over the row) in every variant, and that
part has not been traced. The dark column's +0.05 count step between the first
and the second full ramp, at both corners and in every variant, is its recovery
after a full ramp within 32 clocks, against the 273 clocks before the first.
Without the replica groups the part of that column's change that the ramp does
not explain read -0.023 count instead of +0.055 over two ramps at ff_hot, so the
other columns' trips reach it by a path not traced (the shared vbt and vb2 lines
are the candidates).

ngspice's gmin is not the leak here: 1e-15 S moved no crossing by more than
0.001 count.

## Effect on a result

Result less first pair (the CMS mean of signal less reset crossings against the
first reset and signal crossings alone), from the same runs: +0.05 / -0.09 /
-0.20 count at ff_hot and +0.05 / +0.01 / -0.04 count at tt (dark / mid / near
full). That is the code error that the drift adds at M = 16.

## Fix

None in the ramp or the bias: the project row ramp_drift (slope change within
0.25 LSB) holds with 0.24 LSB to spare. The stage2 hold leak belongs to the
comparator core (ip/stage2.sp, the auto-zero switch XS2) and is not within
the droop row, which holds A - B only.
