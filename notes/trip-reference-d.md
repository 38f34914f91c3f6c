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
coupling is not the cause. Open, on signoff/pending; no fix tried yet.
