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

Fix: open (for the lead). More gain on vdd ahead of the vddl stage (a second
inverter on vdd, or a wider first-stage NMOS) would move the second stage's
window to where mid falls fast. The row ls_down_edge in signoff/pier_slope.toml
holds it, and signoff/pending lists it until it is met.
