# Trip reference d above its window

Seen: channel_m2 with az2 released 8 clocks after az1 (32 clocks into the
pre-ramp, the plan's count): measured d 35.1 counts at tt and 37.1 at ss_hot,
against 32 +- 4 (project row trip_reference, 28-36).

Cause: the measured d counts from the window's opening to the level shifter's
edge, so it carries the comparator's decision delay (38-46 ns, 4.5-5.5 counts)
and its static offset (-2.6 to -4.7 mV) on top of the pre-ramp count.

Fix: az2 falls 5 clocks after az1 (AZ2 = AZ1 + 5 in rtl/sequencer.sv and
rtl/channel_logic.sv; the pre-ramp stays 40 clocks). channel_m2 at the four
corners: d 33.2 / 32.2 / 33.4 / 34.3 at tt / ss_cold / ss_hot / ff_hot.

Seen again on the drawn core: the clean-clone CI run with the extracted core in the
live and the replica columns read channel_m2.d_lsb 34.63 / 32.90 / 34.53 / 36.78 LSB
at tt / ss_cold / ss_hot / ff_hot, so the locked row trip_reference (28-36) fails at
ff_hot by 0.78 LSB. d holds the decision delay (cmp_delay 56.5 ns at ff_hot, 6.8
counts) and the static offset of the drawn core (cmp_delay off_mv +1.92 mV at ff_hot
on the present layout, +0.63 mV on the first drawn core). A copy of the ff_hot
cmp_delay deck without the extraction's 2.24 fF from b to g read +2.06 mV, so that
coupling is not the cause.

Fix on the drawn core: the architecture sets d by the az2 release count, so both
releases moved earlier with their gap of five clocks kept (the comparator benches'
offset then stays comparable) and the pre-ramp kept at 40 clocks. channel_m2 by
`signoff sim`, one run per corner, extracted core in the live and replica columns:

| az1 / az2 release (clocks into the pre-ramp) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 24 / 29 (before) | 34.63 | 32.90 | 34.53 | 36.78 |
| 21 / 26 | - | 29.96 | - | 33.84 |
| 22 / 27 | - | 30.94 | - | 34.82 |
| 22 / 27 with the smaller clamp | 32.68 | 30.94 | 32.58 | 34.85 |
| the same with stage2's mend (final; note "stage2's time constant below 25 ns at ff, 3.6 V, -20 C, slow passives") | 32.71 | 30.98 | 32.61 | 34.86 |

One clock moves d by 0.98 counts. 21 / 26 centres d best, but it lowers the trip level
by three LSB, and a lower trip level leaves the comparator less overdrive once the ramp
is back at vrst: cmp_delay recovery read 103.81 ns at ss_hot against the recovery row's
100 (note "Recovery: the trip level and the preamp's clamp"). 22 / 27 is the compromise,
with the clamp made smaller so that recovery holds: AZ1 = 22 in rtl/sequencer.sv and
rtl/channel_logic.sv, every comparator bench and the ramp and level-shifter benches on
the same releases.
