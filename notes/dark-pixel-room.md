# Dark pixel: room between the darkest crossing and the window's opening

Seen: the bench pixel's dark level sits 12-22 mV above its reset level, moving
with the corner, while the trip reference d was about 32 counts. A dark pixel's
signal crossing therefore landed 10-20 counts into its window, and a column
offset within the specification's 8 mV took it to a few counts. At a cold,
low-supply fast crossing outside the five (ff, 3.0 V, -20 C, fast passives) the
dark column, 21.6 mV above reset, crossed 1.8 counts early, and with its level
5 mV higher the comparator was still high when the window opened: the window
never armed and the dark pixel read 96, the full short window, as if bright. At
tt, ss_cold and ss_hot a dark column raised by 8-9 mV read 95-96 the same way.

Cause: the room between the window's opening and the darkest crossing was
smaller than the dark level, the whole offset, the noise and the counts the
comparator needs to settle. With the ramp back at vrst only a few mV below its
trip, the comparator neither falls far below its trip through the ramp reset nor
has settled into tracking the ramp before it crosses. cmp_delay with the old
timing at tt (ideal ramp, d about 27 counts of ramp) showed it: a level crossing
5 counts into the window switched 1.3 ns early and its stage2 output did not fall
below vdd/10 through the ramp reset, a level crossing 1 count in never switched,
and from 9 counts on the delay was within 0.06 ns of full scale's.

Fix: d moves to about 59 counts. az1 and az2 fall 48 and 53 clocks into a 68-clock
pre-ramp (the gap of five kept), the reset windows grow from 64 to 96 counts so
that a reset crossing with the whole offset stays inside them, and the full
signal window n_sig from 1344 to 1360 (d, the swing, the offset, the delay, the
synchroniser and a slope 20 % low). The room needed: the darkest dark level
(22 mV), the whole offset (8 mV) and noise (1 mV, three sigma) is 31 mV, 36
counts at the slowest ramp (0.868 mV a count), plus about 9 counts of ramp to
settle and 6 of decision delay. cmp_delay now reaches that darkest crossing
(column 31 mV above reset, k1) and prints each level's crossing count. stage2's
output was not reset during the ramp reset, because the delay at the darkest
crossing no longer moves.

Runs (`signoff sim signoff/pier_slope.toml BENCH --corner C` at 57985ac; the
crossing through a copy of the configuration with that corner added, outside CI):

| corner | d (counts) | dark column raised by 8 mV: step, crossing count, error unquantized / code | dark column: error (code) |
|---|---|---|---|
| tt | 55.26 | -24.9 mV, 29.75, 0.027 / 0.46 LSB | 0.68 LSB |
| ss_cold | 53.51 | -24.0 mV, 26.13, 0.027 / 0.41 LSB | 0.13 LSB |
| ss_hot | 55.14 | -23.2 mV, 28.40, 0.033 / 0.23 LSB | 0.44 LSB |
| ff_hot | 57.39 | -25.2 mV, 34.51, 0.030 / 0.09 LSB | 0.50 LSB |
| ff, 3.0 V, -20 C, fast passives | 53.50 | -29.2 mV, 26.61, 0.024 / 0.08 LSB | 0.06 LSB |

The code errors are the count's quantization (two samples of whole counts against
an unquantized expectation), which is why the project row dark_pixel judges the
unquantized result, the signal less the reset crossing in counts. cmp_delay at tt:
the darkest level crosses 18.3 counts into the window and its delay is 50.13 ns
against 50.06-50.11 ns for the other seven levels (spread 0.07 ns).

Cost: each row is 24 + 32 M clocks longer (the pre-ramp and the M reset windows),
0.47 us at M = 1 and 4.5 us at M = 16. The span's top rises with d, ramp_span_top
2.2605 V at tt (2.238 V before), inside 2.3 V.

Second step. The first cut put az1 and az2 at 45 and 50 clocks into a 64-clock
pre-ramp (d about 56 counts). With it the CI run at 07d7b65 read cmp_delay
recovery_ns 101.46 ns at ss_hot against the recovery row's 100: the new darkest
level, 31 mV above reset, crossed 18.3 counts into the window, so the ramp back at
vrst left its comparator the smallest overdrive of any level (the other seven
recovered in 27-79 ns). Three clocks more (48 / 53 in a 68-clock pre-ramp) put that
crossing at 21.3 counts: recovery 93.66 ns at ss_hot and 74.65 ns at tt (`signoff
sim signoff/pier_slope.toml cmp_delay --corner C` at 0492078), trip_reference's
window moved to 54-62 with d. The table above is from the first cut; the figures of
the design as it stands are in the datasheet.
