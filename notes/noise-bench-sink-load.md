# Noise bench: the bias line vbn without its 255 other sinks

Seen: the noise bench hung one column sink on the bias block, so vbn carried
0.5 pF of wire and one sink's gate. On the chip the line carries the gates of
256 sinks, about 16 pF. The bias chain's white noise (the vbn diode, its PMOS
feed and the reference mirrors behind them) reached the sink's current through
the whole band of the column and comparator: about 8 % of the noise variance at
ff_hot, from ngspice's per-device contributions weighted as the noise
measurement weights the output.

Cause: the bench loaded the bias block with one column's share of its load
rather than the whole of it, the same fault that the channel decks avoid with
their replica groups.

Fix: benches/noise.sp adds the other 255 sinks (colsink_rep with mult=255 on
its kit devices, from make replica), their column line following the live
one's level through a controlled source, so they sit at its operating point
and their own noise stays off the live column. The line's capacitance now
filters the bias noise above a few hundred kHz.

Run: `signoff sim signoff/pier_slope.toml noise --corner ff_hot` on the design
of e8d038a: input_uv 373.25 uV with one sink, 358.16 uV with 256 (flicker
share 0.130 and 0.160).
