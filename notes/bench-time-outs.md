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
(model/blocks.py), the agreement bench at tt took 820 s (`signoff sim`, with
four other simulations running), and its limit is 60 minutes again;
ramp_drift keeps 45. In the CI run at 87c9941 agreement took 791-1413 s and
ramp_drift 1138-1304 s a corner, and the whole .ci/run 3608 s.

Tried for speed and not kept (`signoff sim`, one job each, several at once):

| bench, corner | change | time | figures |
|---|---|---|---|
| ramp_drift, ff_hot | none (steps of at most 2 ns) | 1194 s | slope_drift_lsb 0.0108157 |
| ramp_drift, ff_hot | 4 ns, ls_up inputs through sg13g2_buf_1 | 944 s | 0.0108139; crossings' changes within 0.01 count |
| ramp_drift, ff_hot | 4 ns, source edges 0.5 ns | stopped at 44.6 us, "timestep too small" | none |
| ramp_drift, ff_hot | 8 ns, ls_up inputs through sg13g2_buf_1 | past 14 minutes, stopped by hand | none |
| cmp_delay, ss_hot | steps of at most 4 ns, not 2 ns | 142 s against 196 s | delay levels 0.15 ns earlier, decision_delay 57.0154 against 57.0179 ns |

A fifth of ramp_drift's time and a quarter of cmp_delay's did not justify
changing the step control of benches whose rows pass; both keep 2 ns.
