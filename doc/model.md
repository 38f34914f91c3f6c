# Channel model

model/channel_model.sv is a real-number SystemVerilog model of the channel: one shared
ramp, N columns of comparators, and the project's own sequencer and counters from
rtl/. The counters count the model's comparator edges, so every code carries the
counter's own quantization. Each parameter of the model is a figure that a block
bench prints at the corner being judged, and the model's benches run those block
benches in the same run (see Benches below). Nothing in the model is typed in except
the 120 MHz clock and the 1.0 V span of the specification.

## Ramp

The sequencer releases the ramp (ramp_rst low) and opens the window (win high) on the
same clock edge. After a start lag the ramp rises as a current source that loses
current as its output rises:

    v(u) = (1 - exp(-b S0 u)) / b,   u = t - t_lag

S0 is the slope at the start and b the relative loss of current per volt of rise. The
ramp bench gives the mean slope over the span (slope_v_per_ms), measured on a ramp on
which 255 columns trip mid-span; the model first puts back that loss
(trip_shift_lsb) and then solves S0 so that the mean slope of v(u) over the span
from d to d + 1.0 V equals it. b is current_change_pct over the 1.0 V span, with the
sign of top_current_change_pct. The start lag makes v reach the bench's trip level
(d_lsb above the held level) at the bench's trip time (d_counts after release).

Three more ramp effects are carried:

- a start residue after a long ramp: reset_residue_lsb, scaled by the previous ramp's
  rise over the bench's full ramp (ramp_top_v less vrst_held_v);
- the columns' image: every column that has tripped lowers the ramp's slope by a
  fraction e from its trip on, with e fitted to trip_shift_lsb for 255 columns
  tripping trip_lead_counts before the bench's measuring point;
- noise, below.

## Comparator

A column trips when the ramp's rise since its start reaches

    theta = v_ref + v_os + (v_col,az - v_col) + droop (t - t_az) + k n + noise

where v_col,az is the column's level held at the az2 release and v_col its level in
this window (the reset level before pix_tx, the signal level after). v_os is the
offset bench's residual offset (offset_mv) and v_ref the rest of the trip level,
taken from the ramp bench's trip less the ramp's rise during the decision delay.
The droop rate is droop_lsb_93us over 93 us. n is the number of other columns
whose output edges precede this column's crossing, and k is the kick that each of
them puts on the column through the shared lines: the cmp_kick bench's mean trip
shift over its six leads (255 columns tripping 1 to 32 counts before a live
column, on a ramp of one LSB a count) divided by 255 (kick_lsb_per_column). The
output edge follows the crossing by the decision delay at that step, interpolated
over the cmp_delay bench's levels (delay_ns_kN at step_v_kN for N = 1 to K, with
the offset's share taken out as delay_raw_ns less delay_ns). The model reads K
from the parameter file (2 to 12 levels) and sorts the levels by step, so a bench
with more levels needs no change to the model. Below the lowest step and above the
highest the delay is held at its end value.

The comparator output is high while az2 is high and through the pre-ramp, and falls
recovery_ns after each ramp reset. A column's own offset can be added to its threshold (the model bench
uses it to spread the reset crossings over a count). A column whose threshold is at or below the
ramp's start (a column above its reset level by more than the trip reference) is high
from the window's start, so its counter never arms and counts the whole window. A
level beyond the ramp's reach never trips, and its counter also counts the whole
window.

The counter takes an edge that reaches ls_down's output less than
count_boundary_ns before a clock edge as falling in the next count. The level_shift
bench gives this boundary as the sum of two delays, both between vddl/2 crossings:
ls_down's output to the output of the counter's first cell (sg13g2_buf_1), and the
ramp release's driver cell, from its input to rst_l at the ls_up input. The second
is there because the model's time starts at the ramp bench's release edge at the
ls_up input, which the clock edge precedes by that cell's delay. The clock and the
cell output enter the logic through alike bridges, so their own delays cancel.
Each edge, moved on by the boundary, is applied at the falling clock edge of the
clock interval in which it falls, so the counter's synchroniser samples it on the
same rising edge as the real edge. The edge time itself is kept as a real number:
first_decision holds the first reset and first signal window's crossing counts
(without the boundary) that the agreement bench prints.

## Noise

One sample's noise is added to its threshold:

| part | model | from |
|---|---|---|
| column and comparator, white | independent Gaussian per sample, sigma^2 = (1 - flicker_share) input_uv^2 / 2 | noise bench |
| column and comparator, 1/f | thirteen first-order processes per column with corners from 10 Hz to 10 MHz, half a decade apart, of equal variance, scaled so that one result at M = 1 (samples dt_us apart) carries flicker_share of input_uv^2; the value at the az2 release is subtracted | noise bench |
| ramp, low frequency | a slope error common to every sample and column of a row, sized so that full scale carries ramp_full_uv^2 less ramp_full_1k_uv^2 | noise bench (estimates from .noise) |
| ramp, per ramp | a slope error and a start error per ramp, shared by every column, sized to ramp_full_1k_uv at full scale (crossings at d and d + 1024 counts) and ramp_dark_uv at dark | noise bench |
| quantization | the counter itself | - |

The seeds are fixed (xorshift64* per column and one for the ramp, Box-Muller).

## Benches

| bench | what it runs | figures |
|---|---|---|
| model (model/model_bench.py) | ramp, cmp_delay, offset, noise, cmp_kick and level_shift benches at the corner; then the model (model/tb_model.sv, 256 columns): the code transition levels over the 1.0 V swing at M = 1 with full windows and noise off, and 24 rows at M = 1 and at M = 4 with noise on, the 256 columns on a 16 x 16 grid of phases: a column's own offset spreads its reset crossing and its dark level its signal crossing evenly across one count | dnl_lsb, inl_lsb, transition_resolution_lsb, lsb_mv, noise_ratio_m4 with noise_ratio_error (two standard errors), the read noise at each M with its spread over the dark levels, dr_m4_db |
| agreement (model/agreement_bench.py) | the same block benches; the channel on transistors as channel_full converts it (M = 1, full windows, the live columns' pixel levels fixed in that deck, logic live); then the model, noise off, given each of the first four live columns' level settled before its windows open (the mean over the 8 counts before the first reset window and before the first signal window), the fifth (beyond full scale) at its window means, and the other 251 columns at the replica groups' window means | code_diff_lsb, fraction_diff_lsb, and each live column's codes and crossing counts on both |
| logic_bench (tests/logic_bench.sv) | the model with one stated parameter set (tests/cases/logic_params.txt) driving the sequencer and counters through every mode | failures, modes_checked |

The signal window of both benches is the n_sig of benches/channel_full.sp, and the
agreement's reset window the sequencer's T_RWIN.

Each transition (code k - 1 to k) is found by bisection on the column step. The
codes at the swing's two ends (steps of 0 and 1.0 V) give the transitions to find,
every one whose level lies inside the swing. Each row bisects 256 transitions at
once, column c of group g taking transition first + c G + g of the G groups, so
every row spreads its columns over the whole swing and the ramp carries the trips
of a full row. A bracket of four mean code widths around the straight line through
the two ends is checked and widened where needed, then halved until every bracket
is at most 1/2000 of the mean code width. The transition level is the bracket's
middle, and the widest bracket is printed as transition_resolution_lsb (a row
holds it within 0.001 LSB). DNL is each code's width between its transitions, and
INL each transition's distance from the endpoint line through the first and the
last, both in LSB of the mean code width.

Read noise is the rms over the columns of each column's standard deviation of the
code (res / M), so the count's quantization enters as it falls at every phase of
both samples, as it does over the columns of a sensor whose offsets differ. The
range is full scale (1.0 V) over the M = 4 read noise in volts. model/figures.py does
this arithmetic; its known answers, and those of the model's delay levels, are in
tests/cases/model_* (make model_tests).

## Figures

From `signoff run signoff/pier_slope.toml` in the clean-clone CI run at 87c9941:
the model rows from the model bench, the agreement from the agreement bench (the
model, and the channel on transistors with the extracted comparator core), each at
the four corners. The datasheet's model plots (plots/model_linearity.png, DNL and
INL from the transition levels, and plots/model_noise.png) are from `make
model-plots`, on the model at tt (datasheet, section Plots, names the run).

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| model.dnl_lsb (code) | 0.0032 (990) | 0.0032 (975) | 0.0028 (975) | 0.0016 (792) | <= 0.5 |
| model.inl_lsb (transition) | 0.1704 (525) | 0.2105 (570) | 0.1948 (575) | 0.1179 (464) | <= 1 |
| model.transition_resolution_lsb | 0.000488 | 0.000488 | 0.000488 | 0.000488 | <= 0.001 (project row) |
| model.lsb_mv (mean code width) | 0.9763 | 0.8739 | 0.8684 | 1.0997 | |
| model.noise_m1_lsb | 0.518 | 0.517 | 0.577 | 0.513 | |
| model.noise_m4_lsb | 0.267 | 0.273 | 0.297 | 0.267 | |
| model.noise_ratio_m4 | 0.515 | 0.528 | 0.515 | 0.520 | <= 0.6 |
| model.dr_m4_db | 71.68 | 72.45 | 71.77 | 70.65 | >= 72 (stretch) |
| cmp_kick.kick_lsb_per_column | -0.000084 | -0.000067 | -0.000061 | -0.000103 | |
| level_shift.count_boundary_ns | 0.228 | 0.366 | 0.341 | 0.162 | |
| agreement.code_diff_lsb | 0 | 1 | 0 | 0 | <= 1 |
| agreement.fraction_diff_lsb | 0.053 | 0.145 | 0.139 | 0.106 | <= 0.5 (project row) |

The agreement run's crossings at tt, in counts from each window's opening
(transistors / model):

| live column | reset crossing | signal crossing | signal less reset | code |
|---|---|---|---|---|
| 1 | 57.978 / 57.955 | 40.339 / 40.343 | -17.639 / -17.612 (+0.027) | -17 / -17 |
| 2 | 57.978 / 57.955 | 376.120 / 376.052 | 318.142 / 318.097 (-0.045) | 319 / 319 |
| 3 | 57.978 / 57.955 | 714.078 / 714.013 | 656.100 / 656.058 (-0.042) | 657 / 657 |
| 4 | 57.978 / 57.955 | 1059.350 / 1059.380 | 1001.372 / 1001.425 (+0.053) | 1002 / 1002 |

The reset crossings, 0.023 count apart on the two sides, lie near a count
boundary, and both are now counted alike. Before
the channel decks' clock became a digital source, the transistors counted it
one count later and every code at tt differed by 1 (note "Channel decks: the
clock as a digital source"). ss_cold's difference of 1 is column 4 (signal less
reset 1100.621 against 1100.766 counts on the model).

## What the model leaves out

The model gives each column one level per half-row, the level it settles to before
the window opens. On transistors each column line also sits about 0.1 mV above
that level while a ramp runs, pulled through its Cp by the summing node, alike in
the reset and signal windows, so it cancels in the result. Before the vbnc line was
driven by 16 units it did not: the pixel transfer kicked that shared cascode line,
which was still recovering in the signal windows, and the model's signal crossings
came 0.16-0.56 count early (agreement_fraction 0.61 LSB at ss_hot; note
"Agreement at ss_hot: the vbnc line's slow recovery from the pixel transfer").
The kick that the model carries is the cmp_kick bench's, whose live columns are
driven from stiff sources, so it holds the kick through the comparator's shared
bias lines (about 0.02 LSB for 255 columns, towards an earlier trip).

Mismatch of the comparators is not modelled. The model's time starts at the ramp
bench's release edge at the ls_up input. On the channel that edge comes through
the bridges and the logic's output delay (about 0.02 ns, not carried) and through
an or2 cell, where the level_shift bench measures a buffer. The channel's crossing
counts are read from the window line's edge, so the two sides' crossing counts can
differ by about a hundredth of a count alike in both windows, which cancels in
the signal less reset difference.
