# ls_down's rising output edge is slower than 1 ns

Seen: bench level_shift (the live column's ls_down into the counter's first
cell input, sg13g2_buf_1), the rising edge at its output, 10-90% of vddl:
1.135 ns at tt, 1.365 ns at ss_cold, 0.950 ns at ff_hot, and at the crossings
1.272 ns (ss_cold_fast_passives), 1.153 ns (ff_hot_low_supply) and 1.902 ns
(ss_cold_wide_gap), against the plan's 1 ns. The falling edge is 0.2-0.4 ns.

Cause, from the waveforms of a scratch copy of the ss_cold_wide_gap run:
stage2's output rises through ls_down's first threshold at only 0.036 V/ns,
so the first inverter's output (mid) takes about 28 ns to fall from 3.2 V to
0.1 V. The second inverter runs on vddl and switches only when mid is near
ground: at ss_cold_wide_gap the output went from 10% to 90% while mid fell from
0.30 V to 0.23 V, where mid moves slowest (the first inverter's NMOS is in
triode there). At ff_cold_slow_passives (vddl 1.32 V) the same edge came with
mid at 0.60-0.49 V and took 0.90 ns. One inverter on vdd does not give enough
gain ahead of the vddl stage for stage2's band-limited edge.

Fix: two inverters on vdd (W 1u/0.5u and 2u/1u, L 0.45u) between the first
inverter and the vddl stage, so the vddl stage sees a square edge. level_shift read
0.151 ns at tt and 0.237 ns at ss_hot afterwards, and 0.103-0.262 ns at the five
crossings (make crossings).
