# Column power: a bright column drew 139.6 uW against 130

Seen: channel_full metered its four live columns on one supply and divided by
four, so analog_power_uw (76.4 uW) was the mean of four pixel levels, and the
datasheet paired it with the counter's every-clock figure, which is the case of
a pixel beyond full scale. With each live column on its own supplies and a fifth
live pixel beyond full scale (FD drop 1.45 V), the run at tt on the design of
e8d038a read 67.10 / 72.38 / 78.00 / 83.56 / 88.16 uW from dark to beyond full
scale, plus 1.17 uW of shared blocks: 89.33 uW, and 139.6 uW with the counter's
50.27 uW.

Cause: below its trip the preamp's A side takes the whole tail (6.4 uA at tt),
and its mirror carried that twice more, through m5 and m8 into pm and through
m7 into out: 23.6 uA for the comparator before its trip against 14.2 uA after it
and 16.9 uA in auto-zero (cmp_load at tt). A bright column waits below its trip
for most of its 1360-count signal window, so it spends about 84 % of its row in
the expensive state; a dark column spends most of it after its trip.

Fix: equal PMOS limiters above m8 and m7 (W/L 5.4 at L = 1u, gates on stage2's
local load gate lb), each capped at 4.0 uA, 1.2 times A's share at balance
(3.35 uA). Near balance both sit in triode at one drop, so the mirror stays 1:1.
m7 and m8 shrank from 1u/4u to 0.7u/2.8u (the same W/L), because the limiters'
degeneration slowed the pm node. The limiters swing lb by tenths of a volt at
each trip, and through m2s's drain overlap that reached the shared vb2: with
255 columns tripping before a live one, kick_shift read 1.26 LSB at ff_hot
(limit 0.2). m2s now sits under an NMOS cascode on vc2 (2u/1u, m2s's drain at
0.45 V), and m2s widened from 2u to 2.4u to keep stage2's current at the lower
drain voltage (1.3 uA in lb's diode, 2.6 uA in the load).

Attempts, each with `signoff sim signoff/pier_slope.toml BENCH --corner C` on the
drawn core (delay, recovery and stage2_tau at ss_hot; noise and kick_shift at
ff_hot; supply current before the trip from cmp_load at tt):

| attempt | before the trip | decision_delay | recovery | noise | outcome |
|---|---|---|---|---|---|
| m5 at 1/4 of m3a, m8 at 1/4 of m7 (1:4 branch) | 17.97 uA | 70.1 ns | 169 ns | 408.0 uV (one sink on vbn) | rows missed |
| 1:2 branch, m7 1u/4u | 19.61 uA | 61.2 ns | 107.3 ns | 390.6 uV (one sink on vbn) | rows missed |
| 1:2 branch, m7 0.5u/2u | 20.27 uA | 58.65 ns | 93.66 ns | 386.8 uV | channel_full at tt 80.05 uW: 130.3 uW with the counter, missed |
| the same, stage2's local diode at 0.5 uA | 19.91 uA | 60.19 ns | 96.97 ns | 389.1 uV (one sink on vbn) | stage2_tau 46.9 ns against 45, missed |
| NMOS cascode on m5 with its gate at vc2 (DC sweep at tt only) | | | | | a cap soft enough to save 2.6 uA took 8 % of the preamp's gain at balance, one saving 4.8 uA took 25 %; not drawn |
| limiters 6u/1u on lb, m7 and m8 1u/4u | 18.48 uA | 59.89 ns | 97.06 ns | 357.96 uV | margins of 0.11 ns and 2.9 ns, too thin |
| limiters 6u/1u on lb, m7 and m8 0.5u/2u | 18.48 uA | 56.71 ns | 83.88 ns | 366.04 uV | met; noise 2.2 % over the plain mirror's |
| limiters 6u/1u on lb, m7 and m8 0.7u/2.8u | 18.48 uA | 57.81 ns | 87.73 ns | 362.48 uV | channel_full at tt 78.48 uW (128.75 uW); kick_shift 1.26 LSB at ff_hot, missed |
| the same, m2s cascoded at 2u | | 60.6 ns | | | stage2_tau 45.7 ns, missed (lb's current fell to 1.0 uA) |
| the same, m2s cascoded at 2.4u | 19.29 uA | 56.8 ns | 87.3 ns | 362.0 uV | rows met; about 80.2 uW from the current, over |
| m2s cascoded at 1.2u, lb's diode 2u/2u, limiters 6u/1u | 19.00 uA | 57.99 ns | 90.14 ns | 350.84 uV | stage2_tau 50.3 ns, missed |
| limiters 5.4u/1u on their own 0.2 uA diode, m2s plain | 20.60 uA | 60.96 ns | 90.22 ns | 350.18 uV | kick_shift 15.4 LSB, delay and stage2_tau missed |
| limiters 5.4u/1u on lb, m2s cascoded at 2.4u | 18.43 uA | 57.02 ns | 87.71 ns | 366.02 uV | kept: stage2_tau 40.74 ns, kick_shift 0.039 LSB |

The plain mirror on the same benches read 23.6 uA, 58.6 ns, 93.7 ns and
358.16 uV (noise with the other 255 sinks on vbn, note "Noise bench: the bias
line vbn without its 255 other sinks"). The model's dynamic range at tt read
71.68 dB on the plain mirror and on the first kept limiter design alike.

Runs of the kept design are in the commit that carries it and in the datasheet.
