# pier-slope: channel datasheet

pier-slope is one column of a column-parallel 10-bit single-slope ADC for the
readout of a low-light CMOS image sensor on IHP SG13G2. A shared ramp and the
column line meet on one summing node through equal cap_cmim capacitors. The
comparator is auto-zeroed once per row, and a bit-wise-inversion counter adds M
signal samples and subtracts M reset samples (digital correlated multiple
sampling, M = 1, 2, 4, 8 or 16). The result keeps log2(M) fractional bits, so read
noise falls with M while the code scale stays the same.

One channel holds, per column, the column current sink, the comparator core
(preamp, second stage and their capacitors, drawn), the level shifter down to the
logic supply and the counter. The bias block, the ramp generator, the three
control-line level shifters and the sequencer are shared by 256 columns.

## Block diagram

```
 shared, one per 256 columns                     | per column (x256)
 iref (1 uA) -> [bias] -- vbn vbnc vbp vbpc vbt vb2 ---------------+-------------+
 vrst (1.20 V, decoupled) -> [ramp] -- ramp ----+--Cr--+           |             |
                    ^ ramp_rst (3.3 V)          |      A  [preamp] -> [stage2] -> [ls_down] -> [counter] -> res[15:0]
 clk 120 MHz -> {sequencer} -> [ls_up] x3       |  +-Cp+  B  ^ az1      ^ az2       (3.3->1.2 V)   ^ clk clr win inv
    m_log2, n_sig    |  (ramp_rst, az1, az2)    |  |      |  |          |
                     +-> pix_rst, pix_tx        |  | Cb---+  +-- comparator core (drawn)
                                                |  |   (Cb = Cr + Cp)
 pixel (4T, source follower) -> col ------------|--+
                                        col -> [colsink] (vbn, vbnc)
 [ ] transistors (ip/)   { } SystemVerilog (rtl/)
```

## Ports and supplies

| signal | direction | level | function |
|---|---|---|---|
| col | in, one per column | 0.6-1.8 V | pixel column line: reset level about 1.6-1.8 V, signal up to 1.0 V below it |
| res[15:0] | out, one per column | vddl | sum of the M signal counts less the M reset counts, two's complement, log2(M) fractional bits; valid at done |
| clk | in | vddl | 120 MHz counter and sequencer clock |
| rst_n | in | vddl | asynchronous reset, active low |
| start | in | vddl | starts a row; sampled while idle |
| m_log2[2:0] | in | vddl | M = 2^min(m_log2, 4); captured at start |
| n_sig[10:0] | in | vddl | signal window in counts (1360 for the full swing at every corner); captured at start, 0 reads as 1 |
| done | out | vddl | high from the end of a row until the next start |
| pix_rst, pix_tx | out | vddl | pixel reset and transfer, to the row drivers |
| iref | in | 1 uA into the pin | bias reference |
| vrst | in | 1.20 V | ramp reset level; an external ceramic capacitor of at least 10 uF at the pad (doc/ramp.md) |
| vdd | supply | 3.0-3.6 V | analog (sg13_hv devices) |
| vddl | supply | 1.08-1.32 V | logic and the level shifters' low side |
| vss | ground | | |

The channel works from -20 to 85 C.

## Operation

A row starts with a clear of every counter, the pixel reset and 120 clocks of
settling. A 68-clock pre-ramp follows, in which az1 and az2 release 48 and 53 clocks
in, so the trip reference d sits about 59 counts above the ramp's reset level. Then
M reset samples, each a 96-count window and 32 clocks of ramp reset, the inversion
of every counter, the pixel transfer (60 clocks) with 180 clocks of settling, and M
signal samples of n_sig counts each. A window counts until the first clock after its
comparator has crossed, and a window without a crossing counts in full.

The row takes 494 + 128 M + (n_sig + 32) M clocks from start to done:

| M | row at n_sig = 1360 | row at n_sig = 128 |
|---|---|---|
| 1 | 2014 clocks, 16.78 us | 782 clocks, 6.52 us |
| 2 | 3534 clocks, 29.45 us | 1070 clocks, 8.92 us |
| 4 | 6574 clocks, 54.78 us | 1646 clocks, 13.72 us |
| 8 | 12654 clocks, 105.5 us | 2798 clocks, 23.32 us |
| 16 | 24814 clocks, 206.8 us | 5102 clocks, 42.52 us |

The code is res / M. It rises as the column falls below its reset level, by one
count for each volt per count of the ramp (below). Every column decides at the same
operating point of its summing node, so the comparator's delay is common to both
samples of a result and cancels with the offset.

res is valid from done until the clock at which the next row's start is taken,
which clears it. With start held high, rows follow back to back and done is high
for one clock only, so res must then be captured in that clock.

## Figures

Every figure below comes from `signoff run signoff/pier_slope.toml` in the
clean-clone CI run at 87c9941 unless another run is named. Sources: the extracted
layout for the comparator core (every comparator bench and every live and replica
column simulates the drawn core's extracted netlist), the schematic (transistors of
ip/ with junction areas and estimated wire loads) for the other analog blocks, the
model for the model rows, and the routed netlist for the counter. Margins are at
the worst corner.

| corner | process | vdd | vddl | temperature | passives |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 C | typical |
| ss_cold | slow | 3.0 V | 1.08 V | -20 C | worst case |
| ss_hot | slow | 3.0 V | 1.08 V | 85 C | worst case |
| ff_hot | fast | 3.6 V | 1.32 V | 85 C | best case |

doc/crossings.md adds the specification's crossings (`make crossings`, outside
CI, on the design of this run).

| row | figure, tt / ss_cold / ss_hot / ff_hot | limit | margin at the worst corner | bench | source |
|---|---|---|---|---|---|
| ramp_inl | 0.101 / 0.101 / 0.089 / 0.099 mV | <= 0.5 mV | 0.399 mV | ramp | schematic |
| ramp_current | 0.073 / 0.072 / 0.075 / 0.073 % | <= 0.4 % | 0.325 % | ramp | schematic |
| ramp_span_top | 2.263 / 2.256 / 2.258 / 2.272 V | <= 2.3 V | 0.028 V | ramp | schematic |
| delay_spread | 0.04 / 0.06 / 0.06 / 0.45 ns | <= 1.5 ns | 1.05 ns | cmp_delay | extracted layout |
| offset (\|mean\| + 3 sigma, 30 fixed seeds) | mean +- 3 sigma -1.29 to 0.04 mV at tt, -2.54 to -1.56 mV at ss_cold, 0.79 to 2.59 mV at ff_hot | <= 8 mV | 5.41 mV | offset | extracted layout |
| noise (estimate from .noise, column and comparator, M = 1) | 324.4 / 293.7 / 353.3 / 366.0 uV | <= 400 uV | 34.0 uV | noise | extracted layout and schematic |
| pm_preamp | 90.9 / 92.4 / 92.5 / 89.0 deg | >= 60 deg | 29.0 deg | az_loops | extracted layout |
| pm_stage2 | 95.0 / 94.7 / 96.8 / 95.0 deg | >= 60 deg | 34.7 deg | az_loops | extracted layout |
| codes_m2 (M = 2, 96-count reset and 128-count signal windows) | 0.66 / 0.58 / 0.79 / 0.48 LSB | <= 2 LSB | 1.21 LSB | channel_m2 | extracted layout and schematic, logic live |
| codes_full (M = 1, full swing) | 0.80 LSB at tt | <= 2 LSB | 1.20 LSB | channel_full | extracted layout and schematic, logic live |
| model_dnl (from transition levels) | 0.0032 / 0.0032 / 0.0028 / 0.0016 LSB | <= 0.5 LSB | 0.497 LSB | model | model |
| model_inl (from transition levels) | 0.170 / 0.211 / 0.195 / 0.118 LSB | <= 1 LSB | 0.790 LSB | model | model |
| model_noise_ratio (M = 4 against M = 1) | 0.515 / 0.528 / 0.515 / 0.520 | <= 0.6 | 0.072 | model | model |
| model_dr (stretch, M = 4) | 71.68 / 72.45 / 71.77 / 70.65 dB | >= 72 dB | -1.35 dB | model | model |
| agreement (codes, model against transistors) | 0 / 1 / 0 / 0 LSB | <= 1 LSB | 0 LSB | agreement | model, extracted layout and schematic |
| power_analog (the column that draws the most, a pixel beyond full scale) | 78.5 uW at tt | <= 130 uW with the counter | | channel_full | extracted layout and schematic |
| power_counter | 50.27 uW | <= 130 uW with the analog | | counter_flow | routed netlist, typical Liberty |
| column power (goal) | 128.7 uW | <= 130 uW | 1.3 uW | channel_full, counter_flow | as above |
| route_violations | 0 | 0 | | counter_flow | routed netlist |
| setup slack, slow / fast Liberty | 3.72 / 4.57 ns | >= 0 (5 % derate) | 3.72 ns | counter_flow | routed netlist |
| hold slack, slow / fast Liberty | 0.04 / 0.06 ns | >= 0 (5 % derate) | 0.04 ns | counter_flow | routed netlist |
| logic_failures, logic_modes | 0 failures, 5 modes | 0, >= 5 | | logic_bench | RTL on the model's edges |
| reset_unknown | 0 | 0 | | logic_reset | RTL |

The project's own rows, the budgets of the plan and the cases of its reviews:

| row | figure, tt / ss_cold / ss_hot / ff_hot | limit | bench | source |
|---|---|---|---|---|
| trip_reference (d) | 57.98 / 56.29 / 57.85 / 60.06 counts | 54-62 | channel_m2 | extracted layout and schematic |
| dark_pixel (a dark pixel raised by 8 mV, unquantized) | 0.006 / 0.006 / 0.009 / 0.005 LSB; its crossing 32.4 / 28.9 / 31.1 / 37.1 counts into the window | <= 0.5 LSB | channel_m2 | extracted layout and schematic |
| decision_delay | 50.7 / 46.8 / 57.0 / 55.8 ns | <= 60 ns | cmp_delay | extracted layout |
| recovery | 69.6 / 64.3 / 87.7 / 77.3 ns | <= 100 ns | cmp_delay | extracted layout |
| stage2_tau | 33.5 / 31.7 / 40.7 / 34.6 ns | 25-45 ns | cmp_delay | extracted layout |
| alpha | 0.437 / 0.442 / 0.442 / 0.431 | >= 0.4 | cmp_delay | extracted layout |
| droop (A - B over 93 us, M = 16 hold) | 0.0041 / 0.0010 / 0.0061 / 0.0102 LSB | within 0.25 LSB | offset | extracted layout |
| kick_shift | 0.034 / 0.028 / 0.027 / 0.039 LSB | <= 0.2 LSB | cmp_kick | extracted layout |
| ramp_restart | 0.0057 / 0.0017 / 0.0029 / 0.0110 LSB | <= 0.1 LSB | ramp | schematic |
| ramp_disturbance | 0.355 / 0.336 / 0.267 / 0.222 LSB | <= 0.5 LSB | ramp | schematic, extracted replicas |
| ramp_drift (slope change over an M = 16 row, at full scale) | 0.0077 / 0.0050 / 0.0005 / 0.0108 LSB | <= 0.25 LSB | ramp_drift | schematic, extracted live and replica columns |
| colsink_margin | 0.36 / 0.36 / 0.31 / 0.36 V | >= 0.15 V | colsink | schematic |
| colsink_current | 0.17 / 0.08 / 0.07 / 0.54 % | <= 1 % | colsink | schematic |
| ls_down_edge | 0.15 / 0.26 / 0.23 / 0.12 ns | <= 1 ns | level_shift | schematic |
| agreement_fraction (crossings, unquantized) | 0.053 / 0.145 / 0.139 / 0.106 LSB | <= 0.5 LSB | agreement | model, extracted layout and schematic |
| transition_resolution (bisection bracket of model_dnl and model_inl) | 0.000488 LSB at every corner | <= 0.001 LSB | model | model |
| routed_logic | 0 failures | 0 | counter_flow | routed netlist, zero delay |
| timed_logic_slow, timed_logic_fast | 0 failures of 128 results, each | 0 | counter_flow | routed netlist with SDF at the slow (maxima) and fast (minima) Liberty |
| max_transition, max_capacitance, max_fanout, slow and fast Liberty | 0 each | 0 | counter_flow | routed netlist |

The stretch row model_dr is met where it reads 72 dB or more and fails nothing
where it does not.

## Transfer

The ramp is not trimmed, so its slope follows the corner. The volts per count are
the model's (the ramp bench's slope over one clock), and the counts across the 1.0 V
swing are their inverse. The least n_sig that still converts the whole swing is
d + (1.0 V + 8 mV) / (volts per count) + 1, rounded up: the trip reference, the
swing, an offset at its 8 mV limit and the synchroniser's clock.

| corner | volts per count | counts across 1.0 V | d (channel_m2) | least n_sig | margin at n_sig = 1360 |
|---|---|---|---|---|---|
| tt | 0.976 mV | 1024 | 57.98 | 1092 | 268 counts |
| ss_cold | 0.874 mV | 1144 | 56.30 | 1211 | 149 counts |
| ss_hot | 0.868 mV | 1152 | 57.86 | 1220 | 140 counts |
| ff_hot | 1.100 mV | 909 | 60.05 | 978 | 382 counts |

## Timing behind the comparator's budgets

The comparator's rows decision_delay and recovery are budgets of the plan, and at
ss_hot they have little margin. The constraints they protect are looser.

| row | worst figure | limit | constraint behind it | figure against it | margin |
|---|---|---|---|---|---|
| decision_delay | 57.0 ns (ss_hot) | 60 ns | the reset crossing (d, which includes the decision delay, the largest offset of the offset rows and the synchroniser's clock) must fall inside the 96-count reset window | 63.4 counts (ff_hot: d 60.05, offset 2.59 mV as 2.4 counts, 1 clock) | 32.6 counts (272 ns) |
| recovery | 87.7 ns (ss_hot) | 100 ns | the comparator must read low again within the 32-clock (266.7 ns) ramp reset, because a window arms only after it has seen the comparator low | 87.7 ns (ss_hot, the darkest level, a column 31 mV above its reset level) | 179 ns |

The decision delay itself is common to the reset and signal samples and cancels in
the result. What matters to the code is its spread over the pixel range
(delay_spread, above).

## Dark pixel and the trip reference

A dark pixel's signal crossing lands before the reset crossing, because the bench
pixel's dark level sits above its reset level. The pixel model's reset and
transfer gates are equal CMOS transmission gates onto a 100 fF floating
diffusion. At turn-off each injects its channel charge and clock feedthrough. The
reset gate's charge partly returns to its stiff source, while the transfer gate's
lands on the floating diffusion from behind the 20 kohm signal source, so after
the transfer a dark pixel's column sits 12-22 mV above its reset level, depending
on the corner (16-18 mV at the four corners, 21.6 mV at ff, 3.0 V, -20 C with fast
passives). A real pixel's dark level follows its own transfer-gate feedthrough.

The trip reference d must clear the darkest crossing with room for the comparator
to settle after the ramp reset: the highest dark level (22 mV), the whole 8 mV
offset of the specification and 1 mV of noise (three sigma), 36 counts at the
slowest ramp, plus the counts the comparator needs to settle and its decision
delay (6-7 counts). d is therefore about 59 counts (az2 released 53 clocks into the
pre-ramp). The darkest level then crosses 21 counts into the window, where its
delay is within 0.1 ns of full scale's and its recovery through the ramp reset
(93.7 ns at ss_hot) stays inside the recovery row's 100 ns. The reset window is 96
counts so that a reset crossing with the whole offset the other way stays inside
it.

The project row dark_pixel converts a dark pixel whose column is raised by the
whole 8 mV (channel_m2's first column) and holds its unquantized result, the
signal less the reset crossing in counts, within 0.5 LSB of its step over the
volts per count. Its signal crossing, printed as dark_room_counts, is the room
left between the window's opening and the darkest crossing. From the CI run at
87c9941 (extracted core, schematic elsewhere, logic live):

| corner | d | dark column raised by 8 mV: step | its crossing (room) | error, unquantized | code error |
|---|---|---|---|---|---|
| tt | 57.98 | -24.95 mV | 32.42 counts | 0.006 LSB | 0.56 LSB |
| ss_cold | 56.29 | -23.96 mV | 28.88 counts | 0.006 LSB | 0.58 LSB |
| ss_hot | 57.85 | -23.26 mV | 31.07 counts | 0.009 LSB | 0.79 LSB |
| ff_hot | 60.06 | -25.19 mV | 37.15 counts | 0.005 LSB | 0.08 LSB |

The code error is the count's quantization of two whole-count samples. At ff,
3.0 V, -20 C with fast passives (outside the four corners), where the bench
pixel's dark level is highest, the first cut of this timing (d about 56 counts, at
57985ac) converted the raised dark column, 29.2 mV above its reset level, 26.6
counts into its window with an unquantized error of 0.024 LSB (note "Dark pixel:
room between the darkest crossing and the window's opening"). cmp_delay's darkest
level is a column 31 mV above its reset level, which crosses 21.3 counts into the
window on the bench's ideal ramp; the delay against each level's crossing count is
in plots/cmp_delay.png.

## Noise

The specification's noise row counts the column and the comparator, referred to
the input, for one reset-minus-signal result at M = 1. It is an estimate from
.noise, because ngspice has no periodic noise analysis. The auto-zero's kT/C is
sampled before both samples and cancels.

The ramp generator adds row noise: its bias mirror's noise is copied to all 256
columns at once, so it is the same in every column of a row, and its low-frequency
part does not fall with M. It grows with the distance from the ramp's start. The
noise bench estimates it at the signal crossing of a dark, a mid-scale and a
full-scale pixel (integrated from 10 Hz, and from 1 kHz in brackets). It is not
part of the noise row. The model carries it in its read noise.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| column and comparator (noise row), uV | 324.4 | 293.7 | 353.3 | 366.0 |
| ramp, dark, uV | 40.3 | 35.7 | 35.1 | 45.2 |
| ramp, mid-scale, uV | 289 (218) | 262 (196) | 262 (197) | 316 (240) |
| ramp, full scale, uV | 533 (373) | 484 (337) | 482 (338) | 580 (409) |
| model read noise, M = 1, LSB | 0.518 | 0.517 | 0.577 | 0.513 |
| model read noise, M = 4, LSB | 0.267 | 0.273 | 0.297 | 0.267 |

The ramp's row noise at dark grew from about 24 uV with d at 32 counts to 35-45 uV
with d at about 59, because a dark pixel's reset and signal crossings now come about 59 counts into
their ramps. From mid-scale up the ramp's row noise is above the
column's own. Cutting it (a
sampled ramp bias, held through each ramp) is outside this design.

The model's read noise is the rms over 256 dark levels spread evenly across one
count, because a sample's noise is about a quarter of an LSB and the count's
quantization depends on where the dark level falls within a count. At tt the
model gives 0.518, 0.378, 0.268, 0.205 and 0.158 LSB at M = 1, 2, 4, 8 and 16 (`make model-plots`,
24 seeded rows at each M on the parameters of a model bench run at tt at 6dd6b95).
Above M = 4 the fall is slower than 1/sqrt(M), because the 1/f parts of the column's,
the comparator's and the ramp's noise fall more slowly with M.

![read noise against M](plots/model_noise.png)

## Linearity

The ramp's INL over its 1.0 V span is at most 0.101 mV (about
0.10 LSB). The model's DNL and INL rows above come from its code transition
levels over the swing at M = 1 without noise, each found by bisection on the
column's step to 1/2000 of the mean code width (0.000488 LSB, printed as
transition_resolution_lsb and held within 0.001 LSB), against the endpoint line.
The model carries the kick of the other columns' trips on each comparator
(cmp_kick) and leaves out the comparators' mismatch, which the offset bench
bounds.

![ramp INL](plots/ramp_inl.png)

![model DNL and INL at tt](plots/model_linearity.png)

Decision delay against the ramp crossing's count in the window, from the darkest
crossing (a column 31 mV above its reset level) to full scale, after a
full-height ramp (cmp_delay, four corners):

![decision delay against the crossing count](plots/cmp_delay.png)

## Inputs out of range

| input | what the counter sees | code (res / M) |
|---|---|---|
| signal level above the reset level by less than the trip reference | each signal sample crosses before the reset samples did | negative; the bench pixel's dark level, about 15-18 mV above its reset level, reads -17 / -20 / -19 / -15 (channel_full, tt / ss_cold / ss_hot / ff_hot) |
| pixel beyond full scale | no crossing in a signal window, which then counts in full | n_sig less the mean reset count: 1295 at tt with n_sig = 1360 (channel_full's fifth live column) |
| column above its reset level by more than the trip reference (about 47-63 mV) | the comparator is high from the signal window's opening, so the window never arms and counts in full | the same as beyond full scale |
| comparator that never trips | every window counts in full | n_sig - 96, 1264 with n_sig = 1360 |

The logic bench (tests/logic_bench.sv) runs all four cases at every M and checks
each result against the arithmetic of the edges it saw.

## M = 16 record

`make m16-ff-hot` converts one M = 16 row with full windows on transistors at
ff_hot (235 minutes on one thread, outside CI, at 842986c, before the junction-area
rule), then runs the model at the levels that row measured. Source: schematic and
extracted layout, logic live, and the model.

| live column | code, transistors | code, model | model less transistors |
|---|---|---|---|
| 1 (dark) | -15.3125 | -16 | -0.6875 LSB |
| 2 | 287.0625 | 287 | -0.0625 LSB |
| 3 | 589.9375 | 590 | +0.0625 LSB |
| 4 (near full scale) | 897.125 | 898 | +0.875 LSB |

The first samples' crossings agree within 0.16 count. The codes differ because the
column lines rise by 0.27-2.63 mV over the 172 us of signal windows while the model
holds each column at its first windows' level. The A - B droop is about 0.03 LSB
between the centres of the reset and signal sums (95 us apart), against a budget
of 0.25 LSB. The record, with its misses, is in notes/m16-ff-hot.md.

## Power

Analog power is the share of the live column that draws the most, a pixel beyond
full scale (its comparator waits below its trip for the whole signal window), on
its own supplies from start to done, plus the shared blocks' share over 256, from
the channel_full bench at tt (M = 1, full windows). The counter's is the routed
netlist's at the typical Liberty, counting every clock, from counter_flow.

| block | power at tt | source |
|---|---|---|
| pixel source follower and column sink (the sink's 5.14 uA from vdd) | 16.9 uW | colsink bench, schematic |
| comparator and ls_down (the column's share less the above) | 60.4 uW | channel_full, extracted layout and schematic |
| shared blocks (bias, ramp, ls_up drivers), over 256 | 1.17 uW | channel_full |
| analog, per column | 78.5 uW | channel_full |
| counter | 50.27 uW | counter_flow, routed netlist |
| column | 128.7 uW, goal 130 uW | |

The live columns' shares from dark to beyond full scale (FD drops 0, 0.37, 0.74,
1.12 and 1.45 V) are 67.5 / 70.2 / 72.7 / 75.3 / 77.3 uW: below its trip the
comparator draws 18.4 uA, after it 14.3 uA and in auto-zero 17.2 uA (cmp_load at
tt, `signoff sim` on the design of this run), so a brighter pixel, which trips
later, draws more.

The counter averages 44.4 uW over an M = 1 row and 48.9 uW over an M = 16 row,
every window counted in full. Both are below the figure above because the counter
idles between windows (doc/logic.md). The counter's flip-flops are the plain ones
of the stock mapping. The scan flop sg13g2_sdfrbpq_1 read 43.45 uW on the same
flow, but only because its Liberty CLK pin has no internal-power group for the
functional toggle states (D != Q with SCE low), so OpenSTA falls back to a lower
group; it was dropped (note "Counter power read low on the scan flop"). The plan's
45 uW counter budget is missed, and the column keeps 1.3 uW of the 130.

## Comparison with the reference paper

"Column-Parallel Single Slope ADC with Digital Correlated Multiple Sampling for
Low Noise CMOS Image Sensors" (Chen, Theuwissen and Chae, Eurosensors XXV, 2011)
describes the same scheme. Its section 3 and Table II give measured figures of a
fabricated test sensor. The figures here are
simulated, and the DNL and INL come from the model without mismatch or noise, so
the comparison shows the design's own limits, not a silicon result.

| figure | reference paper, measured (section 3) | this channel |
|---|---|---|
| resolution, clock | 10 bit (12 bit mode too), 120 MHz | 10 bit, 120 MHz |
| M | 1, 2, 4, 8, 16 at 10 bit | 1, 2, 4, 8, 16 |
| DNL | -0.8 / +0.6 LSB | 0.062 LSB (model, worst corner) |
| INL | -2.0 / +4.0 LSB (0.58 % nonlinearity) | 0.292 LSB (model, worst corner) |
| dark read noise, M = 1 to 16 | 1.5 to 0.53 LSB, 65 % less | 0.52 to 0.16 LSB at tt, 69 % less (model) |
| pixel read time at M = 16 | 65 us | 206.8 us at n_sig = 1360 (42.5 us at n_sig = 128) |
| supplies | 3.3 V analog, 1.8 V digital | 3.0-3.6 V analog, 1.08-1.32 V logic |

The paper reads a pixel in 65 us at M = 16 in its 10-bit mode, less than the 273 us
that 32 full 1024-count ramps take at 120 MHz, so its samples there either span less
than the whole code range or count faster than the clock. The paper does not say
which. Here n_sig is an input, so a shorter signal window trades swing for row time.

## Plots

| plot | content | run | source |
|---|---|---|---|
| plots/ramp_inl.png | ramp deviation from its endpoint line over the 1.0 V span, four corners | ramp bench, CI run at 6dd6b95 (`make plots`) | schematic |
| plots/cmp_delay.png | decision delay against the ramp crossing's count in the window, four corners | cmp_delay, CI run at 6dd6b95 (`make plots`) | extracted layout |
| plots/model_linearity.png | model DNL and INL at tt | model bench at tt at 6dd6b95 (`make model-plots`) | model |
| plots/model_noise.png | model read noise against M at tt, with the paper's two points | as above | model |
| plots/comparator_layout.png | the drawn comparator core, 82.3 x 71.8 um | layout/comparator.py (`make plots`) | layout |

doc/comparator.md, doc/ramp.md, doc/logic.md and doc/model.md are the blocks'
datasheets, and doc/crossings.md holds the specification's crossings.
