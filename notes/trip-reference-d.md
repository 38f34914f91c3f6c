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
