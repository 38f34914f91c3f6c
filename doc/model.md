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

    theta = v_ref + v_os + (v_col,az - v_col) + droop (t - t_az) + noise

where v_col,az is the column's level held at the az2 release and v_col its level in
this window (the reset level before pix_tx, the signal level after). v_os is the
offset bench's residual offset (offset_mv) and v_ref the rest of the trip level,
taken from the ramp bench's trip less the ramp's rise during the decision delay.
The droop rate is droop_lsb_93us over 93 us. The output edge follows the crossing by
the decision delay at that step, interpolated over the six levels of the cmp_delay
bench (delay_ns_k1 to k6 at step_v_k1 to k6, with the offset's share taken out as
delay_raw_ns less delay_ns).

The comparator output is high while az2 is high and through the pre-ramp, and falls
recovery_ns after each ramp reset. A column's own offset can be added to its threshold (the model bench
uses it to spread the reset crossings over a count). A column whose threshold is at or below the
ramp's start (a column above its reset level by more than the trip reference) is high
from the window's start, so its counter never arms and counts the whole window. A
level beyond the ramp's reach never trips, and its counter also counts the whole
window.

Each edge is applied at the falling clock edge of the clock interval in which it
falls, so the counter's synchroniser samples it on the same rising edge as the real
edge. The edge time itself is kept as a real number: first_decision holds the first
reset and first signal window's crossing counts that the agreement bench prints.

## Noise

One sample's noise is added to its threshold:

| part | model | from |
|---|---|---|
| column and comparator, white | independent Gaussian per sample, sigma^2 = (1 - flicker_share) input_uv^2 / 2 | noise bench |
| column and comparator, 1/f | thirteen first-order processes per column with corners from 10 Hz to 10 MHz, half a decade apart, of equal variance, scaled so that one result at M = 1 (samples dt_us apart) carries flicker_share of input_uv^2; the value at the az2 release is subtracted | noise bench |
| ramp, low frequency | a slope error common to every sample and column of a row, sized so that full scale carries ramp_full_uv^2 less ramp_full_1k_uv^2 | noise bench (estimates from .noise) |
| ramp, per ramp | a slope error and a start error per ramp, shared by every column, sized to ramp_full_1k_uv at full scale and ramp_dark_uv at dark | noise bench |
| quantization | the counter itself | - |

The seeds are fixed (xorshift64* per column and one for the ramp, Box-Muller).

## Benches

| bench | what it runs | figures |
|---|---|---|
| model (model/model_bench.py) | ramp, cmp_delay, offset and noise benches at the corner; then the model (model/tb_model.sv, 256 columns): a code-density sweep of 16 levels per LSB over the 1.0 V swing at M = 1 with full windows and noise off (each row spread over the whole swing), and 24 rows at M = 1 and at M = 4 with noise on, the 256 columns on a 16 x 16 grid of phases: a column's own offset spreads its reset crossing and its dark level its signal crossing evenly across one count | dnl_lsb, inl_lsb (endpoint line), noise_ratio_m4 with noise_ratio_error (two standard errors), the read noise at each M with its spread over the dark levels, dr_m4_db |
| agreement (model/agreement_bench.py) | the same block benches; the channel on transistors as channel_full converts it (M = 1, full windows, the four live columns' pixel levels fixed in that deck, logic live); then the model, noise off, given each live column's level over the 8 counts before each of its two crossings in that run, the other 252 columns at the replica groups' window means | code_diff_lsb, fraction_diff_lsb, and each live column's codes and crossing counts on both |
| logic_bench (tests/logic_bench.sv) | the model with one stated parameter set (tests/cases/logic_params.txt) driving the sequencer and counters through every mode | failures, modes_checked |

Read noise is the rms over the columns of each column's standard deviation of the
code (res / M), so the count's quantization enters as it falls at every phase of
both samples, as it does over the columns of a sensor whose offsets differ. The
range is full scale (1.0 V) over the M = 4 read noise in volts. model/figures.py does
this arithmetic; its known answers are in tests/cases/model_* (make model_tests).

## Figures

From `signoff run signoff/pier_slope.toml` in the clean-clone CI run at ab68104
(the model rows from the model; the agreement from the model and the channel on
transistors with the extracted comparator core):

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| model.dnl_lsb | 0.0618 | 0.0617 | 0.0618 | 0.0620 | <= 0.5 |
| model.inl_lsb | 0.2712 | 0.2921 | 0.2620 | 0.2011 | <= 1 |
| model.noise_m1_lsb (spread over dark levels) | 0.520 (0.000-0.806) | 0.523 (0.204-0.850) | 0.571 (0.204-0.847) | 0.518 (0.000-0.797) | |
| model.noise_m4_lsb (spread) | 0.273 (0.116-0.460) | 0.271 (0.126-0.448) | 0.302 (0.165-0.448) | 0.272 (0.120-0.481) | |
| model.noise_ratio_m4 (two standard errors) | 0.526 (0.015) | 0.518 (0.014) | 0.529 (0.014) | 0.526 (0.014) | <= 0.6 |
| model.dr_m4_db | 71.47 | 72.51 | 71.63 | 70.48 | >= 72 (stretch) |
| model.count_mv | 0.976 | 0.874 | 0.868 | 1.100 |  |
| agreement.code_diff_lsb | 1 | 1 | 0 | 1 | <= 1 |
| agreement.fraction_diff_lsb | 0.080 | 0.152 | 0.120 | 0.093 | <= 0.5 (project row) |

At ss_cold every live column's code is one higher on the model: the transistors'
reset crossings land 0.978 of a count into their window, where the channel's
counter already takes the next count (What the model leaves out, below).

## What the model leaves out

The model gives each column one level per half-row. On transistors the column
lines move by about +-0.1 mV within a signal window, alike in every column, as the
other columns trip (note "Agreement: the column lines move within a window"), so
the agreement bench gives the model each live column's level at its own crossings.
The model's counter samples an edge exactly at the clock edge, while the channel's
counter, through its level shifter and bridges, takes an edge a few hundredths of a
count before the clock edge as the next count, so a crossing that close to a clock
edge can give codes one apart. The agreement bench prints every crossing on both,
so such a difference shows where it comes from. Mismatch of the comparators and the
kick of other columns through the bias lines are not modelled.
