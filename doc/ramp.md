# Ramp generator (ip/ramp.sp): datasheet

Shared by the 256 columns. A cascoded PMOS current source, mirrored from the bias
lines vbp and vbpc, charges a cap_cmim integrator; an NMOS switch driven by
ramp_rst (high = reset) holds the ramp line at vrst between ramps. The source is
never switched off: during reset its current flows through the switch into vrst,
so no start-up transient reaches the ramp when the switch opens.

Ports, in order: `ramp vrst ramp_rst vbp vbpc vdd vss`.

All figures below are from the transistor schematic (sg13_hv devices, cap_cmim,
junction areas on every MOS, 1 pF estimated wire load), bench `ramp`
(benches/ramp.sp), all four corners, in `signoff run signoff/pier_slope.toml` of
the clean-clone CI run at 6dd6b95.
The ramp's load is one live comparator and the other 255 columns as one replica
group (comparator_rep mult=255) that auto-zeroes in the first reset and trips
past the span top in the first full ramp and mid-span in the second. Nothing here
comes from the model or from a layout (the ramp block is not drawn).

## Sizes

| device | size | reason |
|---|---|---|
| XMP1 source | 60 x (W=4u L=2u), on vbp | 60 bias units: about 65 uA at tt as mirrored |
| XMP2 cascode | 60 x (W=4u L=2u), on vbpc | holds the source's Vds at 0.23-0.29 V; keeps the current change far inside its limit |
| XC1 integrator | 143 x cap_cmim 50u x 50u = 537 pF | I / C_total = 117.2 V/ms at tt; 38x the column and line load, against the columns' load that changes with the image (note "Ramp: the columns' load changes with the image") |
| XMN1 reset switch | W=180u L=0.45u, ng=18 | reset path 17-26 ohm over the corners; settles a full ramp to 0.1 LSB inside 32 clocks |
| XCd1, XCd2 | cap_cmim 36u x 36u (about 2 pF) to vdd on vbp and vbpc | band-limit the bias diode's noise, which the mirror copies to all columns at once |
| Cw_ramp | 1 pF (plain C) | estimated wire load: 5 mm of Metal3 across 256 columns |

First cut (20 units, 165 pF) with the first preamp: with the same replica load it
gave ramp_inl 0.71-1.11 mV and ramp_current 0.50-0.61% over the corners, both
over their limits, and a trip disturbance of 3.75 LSB at tt
(note "Ramp: the columns' load changes with the image").

## Figures (bench ramp)

| figure | unit | tt | ss_cold | ss_hot | ff_hot | limit / target |
|---|---|---|---|---|---|---|
| inl_mv | mV | 0.101 | 0.101 | 0.089 | 0.099 | <= 0.5 (locked), 0.3 target |
| current_change_pct | % | 0.073 | 0.072 | 0.075 | 0.073 | <= 0.4 (locked), 0.25 target |
| span_top_v | V | 2.263 | 2.256 | 2.258 | 2.272 | <= 2.3 (locked) |
| trip_disturbance_lsb (255 trips mid-span) | LSB | 0.355 | 0.336 | 0.267 | 0.222 | <= 0.5 (project row) |
| reset_residue_lsb | LSB | 0.0057 | 0.0017 | 0.0029 | 0.0110 | <= 0.1 (project row) |
| d_counts (live comparator's trip after the reset window's release) | counts | 57.955 | 56.284 | 57.880 | 60.029 | |
| trip_lead_counts (replicas' trip to the disturbance's measuring point) | counts | 516.1 | 457.7 | 452.1 | 571.6 | |
| slope_v_per_ms | V/ms | 117.15 | 104.88 | 104.20 | 131.94 | 117.2 at tt |
| ramp_current_ua | uA | 64.97 | 63.91 | 63.54 | 65.96 | |
| ramp_cap_pf | pF | 554.6 | 609.4 | 609.8 | 499.9 | |
| ramp_top_v (after 1360 clocks) | V | 2.534 | 2.395 | 2.388 | 2.701 | past the span top |
| top_current_change_pct (span bottom to ramp top) | % | 0.069 | 0.069 | 0.076 | 0.070 | no compliance loss |
| source_vsd_v (span bottom) | V | 0.256 | 0.232 | 0.287 | 0.285 | about 0.3 |
| cascode_vsd_top_v (span top) | V | 0.787 | 0.517 | 0.461 | 1.049 | |
| vrst_held_v (ramp line at release) | V | 1.207 | 1.207 | 1.208 | 1.208 | 1.20 + drops |
| settle_ns (full ramp to 0.1 LSB) | ns | 105.5 | 133.7 | 174.2 | 92.1 | <= 266.7 (32 clocks) |
| settle_margin_ns | ns | 161.2 | 133.0 | 92.4 | 174.6 | >= 0 |
| reset_tau_ns | ns | 9.79 | 11.85 | 15.92 | 8.85 | |
| reset_path_ohm (switch + path) | ohm | 17.7 | 19.4 | 26.1 | 17.7 | <= 130 |
| vrst_pad_sag_uv (during a full ramp) | uV | 79.5 | 78.2 | 77.7 | 80.7 | |
| vrst_pad_return_uv (pad back after the dump) | uV | 1.19 | 1.27 | 1.27 | 1.11 | |

A current that changes linearly over the span gives an INL of (dI/I) x 1.0 V / 8,
so the 0.5 mV INL limit and the 0.4% current-change limit are one requirement.

With the preamp's input drains on diodes (doc/comparator.md), each column's load
on the ramp moves by 1.6 fF over its swing (4.4 fF before); the INL and the current
change still come mostly from that load, not from the source.

## How the bench measures

ramp_rst, az1 and az2 reach the ramp and the columns through their ls_up drivers
and 0.5 pF of line each, as in the channel (note "Ramp bench: the trip reference
against the channel's"). ramp_rst runs through this sequence (clocks of 8.333 ns):

| phase | clocks |
|---|---|
| reset | 96 |
| pre-ramp (az1 released 48 clocks in, az2 53) | 68 |
| reset | 32 |
| reset window | 96 |
| reset, with the pixel transfer | 273 |
| full ramp 1 | 1360 |
| reset | 32 |
| full ramp 2 | 1360 |
| reset | 32 |
| ramp | 64 |
| reset | 32 |
| ramp, read for its start level only | to the end of the run |

The live column sits at 1.7 V through the reset window, where its trip gives d,
and falls by exactly 1.0 V at the transfer, so it trips at the span top in both
full ramps. The replica group steps to 0.53 V at the transfer and to 1.2 V 1262
counts into full ramp 1, so full ramp 1 has no replica trip in its span and full
ramp 2 has all 255 at its middle.

A trip is read where the live column's ls_down output rises through vddl/2. d is
the reset window's trip above the held level, and span_top_v is the higher of the
two full-ramp trips. The span runs from the held level + d to 1.0 V above that.
INL is the largest deviation from the line through the span's endpoints on both
full ramps (every simulator point, at most 2 ns apart), and the current change
compares the slopes over 20 mV windows at the two ends with the mean slope. The
slope is that of full ramp 2. Start levels are taken one clock after each release
and compared with the first, held levels 0.5 ns before each release. The trip
disturbance is the second full ramp's rise from its start to start + 1056 counts
less the first one's. ramp_current_ua is the current into vrst at the end of the
reset before full ramp 2, and ramp_cap_pf is that current over the slope.
settle_ns is the last time after full ramp 2 at which the ramp line is more than
0.1 LSB from its held level, and reset_path_ohm is the time constant of the decay
from 10 mV to 1 mV above that level over ramp_cap_pf. source_vsd_v is read at the
span bottom, cascode_vsd_top_v at the span top. The pad is sampled 2 ns before the
release of full ramp 1, before its dump and before the release of full ramp 2,
which gives its sag and its return. Every figure is interpolated from the vectors
in double precision.

## Drift over an M = 16 row (bench ramp_drift)

Bench ramp_drift (benches/ramp_drift.sp) runs one M = 16 row as the sequencer
times it: the pre-ramp, 16 reset windows of 96 counts, the 273-clock turn with the
pixel transfer, then 16 full ramps of 1360 counts with 32 clocks of reset between
them. The ramp, the bias block, the vrst path of the specification below and the
three ls_up drivers are those of the bench ramp. The ramp is loaded by three live
comparator columns, each with its ls_down and a cell input, whose column lines step
from 1.7 V by 0.02, 0.5 and 0.95 V at the transfer (dark, mid-scale, near full
scale), and by the other 253 columns as four replica groups (64, 64, 64 and 61
columns) stepping by 0.1, 0.35, 0.6 and 0.85 V. Every column line is an ideal
source behind 1 kohm, so no crossing moves because a column line moves.

Each window is found on the sequencer's ramp_rst at logic level. For every full
ramp the bench prints its start level one clock after the release and its slope,
the rise from count 64 to count 1088 over 1024 counts. The row's figure,
slope_drift_lsb, is the largest change of a full ramp's slope from the first
one's, times 1024 counts. Each live column's crossing is printed in every window,
and its change from the first full ramp to the last is split into the part that
the ramp's own start and slope explain (ramp_part_counts_N) and the rest
(cmp_part_counts_N).

Figures from the schematic of ramp and bias with the extracted comparator core in
the live and replica columns, `signoff run signoff/pier_slope.toml` in the
clean-clone CI run at 6dd6b95 (1326-1543 s a corner on one thread, steps of at most
2 ns):

| figure | unit | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|---|
| slope_drift_lsb (worst full ramp against the first) | LSB | 0.0077 | 0.0050 | 0.0005 | 0.0108 | <= 0.25 (project row ramp_drift) |
| slope_change_lsb (full ramp 16 against 1) | LSB | -0.0076 | -0.0049 | +0.0005 | -0.0108 | |
| start_change_lsb (full ramp 16 against 1) | LSB | +0.0079 | +0.0074 | +0.0080 | +0.0080 | |
| pad_change_uv (vrst pad before ramp 16 against ramp 1) | uV | +5.8 | +5.8 | +5.7 | +5.9 | |
| vbpc_change_uv (vdd - vbpc before ramp 16 against ramp 1) | uV | +13305 | +10974 | +11612 | +16588 | |
| cross_change_counts_1 / _2 / _3 (dark, mid, near full) | counts | +0.038 / +0.057 / -0.015 | +0.030 / +0.122 / +0.022 | +0.024 / +0.128 / +0.007 | +0.025 / -0.109 / -0.245 | |
| ramp_part_counts_1 / _2 / _3 | counts | -0.007 / -0.004 / -0.000 | -0.008 / -0.005 / -0.003 | -0.009 / -0.009 / -0.010 | -0.006 / -0.002 / +0.003 | |

The whole slope change is a step between the first full ramp and the second.
The reset drops the ramp by about 1.3 V in a few tens of ns, which kicks vbpc
through the cascodes' overlap, and 32 clocks later the line has not yet returned
to where the 273 clocks before the first full ramp leave it. The current settles
within the first counts of the ramp, so full ramps 2 to 16 share one slope within
0.0003 LSB. With vbp and vbpc ideal the step is below 0.0001 LSB, while an ideal
vrst or no replicas leave it as it is (note "The drift of a long row is the
comparator's, not the ramp's").

The crossings move by more than the ramp explains, by up to a quarter of a count
near full scale at ff_hot. At ff_hot most of it is the comparator's: stage2's hold
node leaks through its off auto-zero switch while the column waits below its trip.
At tt about 0.003-0.004 count a ramp remains in the dark and mid-scale columns, which
ideal auto-zero switches do not remove and which has not been traced. Against the
first pair of crossings alone, the M = 16 result (mean signal less mean reset
crossing) moved by +0.05 / -0.09 / -0.20 count at ff_hot and +0.05 / +0.01 /
-0.04 count at tt (dark, mid, near full) in the runs at 29e1ba0, before the row
timing moved to d of about 59 counts. The bench prints the crossings, and no
row holds them.

## vrst specification

| item | value |
|---|---|
| level | 1.20 V nominal; span top = vrst + d (50-67 LSB over the corners, at most 65 mV) + 1.0 V <= 2.3 V needs vrst <= 1.235 V at the ramp line |
| current | sinks the ramp current on average at all times (64-66 uA over the corners, 75 uA allowed), plus the reset dump: up to 840 pC in a few tens of ns after a full ramp |
| decoupling | external ceramic capacitor, at least 10 uF effective at 1.2 V, at the vrst pad to the analog ground (ESR <= 0.1 ohm) |
| source impedance | the reference behind the capacitor: <= 100 ohm at DC; no bandwidth asked of it, so a buffer or a filtered divider will do. Its drop (at most 7.5 mV at 75 uA) is a fixed offset of vrst |
| path | pad to the reset switch (bond wire, on-chip metal): <= 2 ohm and <= 3 nH, so that switch and path stay within the 130 ohm reset path |
| on-chip | no cap_cmim on vrst is needed, because the external capacitor is the reservoir and the switch overdamps the path |

Why this holds successive starts within 0.1 LSB: the source runs through every
reset, so all of its charge ends in vrst and the mean current into vrst is the ramp
current whatever the ramp heights. While a ramp runs, the pad sags through the
source impedance by I t / C_d (79 uV for a full ramp on 10 uF); the reset dump then
returns the same charge C_ramp x dV = I t, so the pad is back within 1.2 uV at each
release (bench: vrst_pad_return_uv). The deviation is at most I t / C_d for any
source impedance: 75 uA x 11.5 us / 10 uF = 86 uV (0.09 LSB), inside the 0.1 LSB
budget. The bench models the worst allowed values: 100 ohm, 10 uF with 0.1 ohm and
1 nH, 3 nH and 2 ohm of path. (With the first cut's 21 uA, a 1 ohm source, the least
favourable R C_d, gave reset_residue_lsb 0.0104 at tt; that run has not been
repeated with the present ramp.)

## Noise

The ramp current's noise i(t) charges the ramp line from each release, so a
crossing t after the release is off by the integral of i over t, divided by the
line's capacitance C. A result (signal count less reset count) takes the reset
window's error less the signal window's. For windows of L_r = d and L_s = d + code
counts whose centres lie D apart, with A(L) = sin(pi f L)/(pi f) and S_i the
one-sided density of the current noise,

    v^2 = (1/C^2) x integral of S_i(f) [A(L_r)^2 + A(L_s)^2 - 2 A(L_r) A(L_s) cos(2 pi f D)] df + 2 kT/C

where 2 kT/C is the reset switch's sample, left on the line at each of the two
releases. The kernel falls to zero at low frequency only when L_s = L_r, so the 1/f
part depends on the lowest frequency taken. Every column of a row sees the same
error (row noise), which averaging M samples does not reduce.

Bench noise evaluates this at M = 1 with d = 59 counts, the signal window opening
369 clocks after the reset window (96 + 32 + 1 + 60 + 180), and codes 0, 512 and
1024 for dark, mid-scale and full scale. The ramp block's output is held at 1.74 V
by a source, through which the current noise is read. C is the block's own
capacitance at 100 kHz plus 256 column inputs of 50 fF. Above 10 MHz the kernel is
replaced by its mean, 1/(pi f)^2. The bench prints ramp_dark_uv, ramp_mid_uv and
ramp_full_uv integrated from 10 Hz, and the same from 1 kHz (ramp_dark_1k_uv and
so on). They are estimates from .noise, and their figures at every corner are in the
channel's datasheet (doc/datasheet.md, section Noise).

## Plots (bench ramp, all four corners)

From the run folders of the CI run at 6dd6b95 (`make plots`), schematic:

- plots/ramp_inl.png: deviation from the endpoint line over the span.
- plots/ramp_reset.png: the reset after a full ramp, against 0.1 LSB and 32 clocks.
- plots/ramp_sequence.png: the whole sequence at tt, and the start levels at every corner.

## Not covered here

- Layout: the block is not drawn.
