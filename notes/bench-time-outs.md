# Bench time-outs: agreement at ss_cold past 60 minutes

Seen: in the clean-clone CI run at 6dd6b95 the agreement bench at ss_cold began
its block benches at 14:29 and its channel run at 14:43, and no figure came
back: signoff's 60-minute limit for the bench ran out at 15:29, and the spec
check went on to the faults. The other three corners finished (the channel runs
took about 30 minutes at tt). ramp_drift took 1326-1543 s a corner against its
30-minute limit.

Cause: the channel deck that the agreement bench converts (channel_full's)
gained a fifth live column and a supply meter per column, and ramp_drift's
steps were halved to 2 ns (note "Ramp drift bench: time step too small at
ff_hot"); at 4a85151 agreement took 2507 s at ss_cold and ramp_drift 1164 s at
most.

Fix: agreement may take 90 minutes and ramp_drift 45 (signoff/pier_slope.toml).
No figure or limit changes with them.

Later: with the channel decks' clock a digital source (note "Channel decks:
the clock as a digital source") and the model's block benches three at a time
(model/blocks.py), the agreement bench at tt took 820 s run alone, and its
limit is 60 minutes again; ramp_drift keeps 45.
