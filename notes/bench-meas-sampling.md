# Bench figures read wrong by .meas

Seen, bench ramp at tt:
1. The pad level sampled with `meas ... find v(vrst_ext) at=` at the instant a
   ramp_rst edge starts read 1.2009 V where the waveform holds 1.20216 V, and the
   held ramp level differed by 39 uV between two identical resets.
2. .meas results keep 7 significant digits. A crossing time near 20 us is then
   known to 10 ps, which is 0.006% of a 20 mV slope window (170 ns): the size of
   the current-change figure itself (about 0.01%).

Cause: (1) the sampling time falls on a source breakpoint, where the simulator
takes a near-zero time step, and the interpolation across it went wrong; (2) the
rounding of .meas values.

Fix: every figure is now interpolated from the saved vectors in the .control block
(double precision), and levels are sampled off the edges (held levels 0.5 ns
before release, pad levels 2 ns before). A rerun at reltol 1e-6 agreed within 1%.
