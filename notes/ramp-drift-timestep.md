# Ramp drift bench: time step too small at ff_hot

Seen: in the clean-clone CI run at 49f293f (the comparator with the mirror's
limiters and stage2's cascode), ramp_drift at ff_hot stopped at 149.017 us,
the release of the twelfth full ramp: "Timestep too small; timestep = 5e-21:
trouble with node xlsr.xa", the latch node of the ls_up driver of ramp_rst.
Every figure read 9999 and the row ramp_drift failed. tt, ss_cold and ss_hot
ran through. At the design before it the same bench ran at every corner.

Cause: numerical, as far as the runs below show. The bench ran with the sign-off's method=gear reltol=1e-4 and
a maximum step of 4 ns; at that release the step control came onto the input's
0.1 ns edge with a step from which it could not follow the latch's flip. The
edge and the latch are the same at every release; only the step history before
it changed with the comparator.

Runs of the bench at ff_hot (`signoff sim signoff/pier_slope.toml ramp_drift
--corner ff_hot`, one each):

| deck change | result |
|---|---|
| `.option xtrtol=7` | the same stop at 149.017 us |
| `.option method=gear reltol=1e-4` (already the sign-off's) | the same stop |
| `.option itl4=100` | the same stop |
| `.option minbreak=1e-12` | the same stop |
| `.option trtol=1` | a stop at 4.475 us, on the same node |
| maximum step 2 ns | ran through: slope_drift_lsb 0.0108 |
| maximum step 2 ns and itl4=100 | ran through: slope_drift_lsb 0.0108 |

Fix: the bench's transient takes steps of at most 2 ns. The figures at the
other corners are in the CI run that carries the change.
