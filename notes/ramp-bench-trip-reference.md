# Ramp bench: the trip reference against the channel's

Seen: the model takes its trip reference (d, with its fraction of a count) from the
ramp bench, whose live comparator auto-zeroes with 255 replicas as the sequencer
times it. Its trip came 33.076 counts after the reset window's release at tt, where
the channel (channel_full, the same extracted core, logic live) trips at 32.710: a
0.37 count common error, enough to flip whole codes (review item C3). At ff_hot the
two read 35.415 and 34.849 counts.

Cause: the bench drove ramp_rst, az1 and az2 from ideal sources with 1 ns edges
behind 100 and 500 ohm. In the channel each comes from its ls_up driver onto 0.5 pF
of line and 256 columns' gates, which sets the edges at the switches and the ramp's
release.

Fix: the ramp bench drives the three lines through ls_up and the same line load.
Its live comparator then trips at 32.696 counts at tt and 34.818 at ff_hot, within
0.014 and 0.031 count of the channel's (signoff sim, ramp bench, one run each).
