# Stage2's time constant with the column's own next stage

Seen: bench noise with the comparator output loaded as in the column (2 fF
of wire, ls_down, a sg13g2_buf_1 input behind it) read tau_ns 46.1 / 44.0 /
56.4 / 47.4 ns at tt / ss_cold / ss_hot / ff_hot, against 41.5 ns at tt on
the 3 fF load it had before. tau_ns here is from stage2's -3 dB frequency at
the trip point (.ac); the stage2_tau row (25-45 ns) is judged on cmp_delay's
figure, which this change does not touch.

Cause: the estimated 3 fF stood in for the wire and ls_down's first inverter
(gates of 2u/0.5u and 1u/0.5u, with its Miller charge), which together load
out with more than that.

Fix: open. The comparator and ls_down are not changed here; stage2 or
ls_down's first inverter must be resized until cmp_delay, on the same load,
holds stage2_tau and decision_delay at every corner.
