# cmp_delay's .ac comparator: 1 TOhm lets leakage move the operating point

Seen: cmp_delay at tt after the stage2 change: tau_ns and tau_pre_ns failed to
measure ('out of interval'); the stage2 gain read 2.6e-5.

Cause: the seventh comparator, held at its trip point for the .ac, closed both
auto-zero loops through 1 TOhm resistors. A few pA of junction leakage across
1 TOhm is volts: its operating point had A at 1.43 V and B at 0.16 V, the pair
switched hard, and the stage2 out at vdd.

Fix: the loops close through 1e12 H, a short at DC and open at every frequency
of the .ac (as the noise bench does). tau_ns 29.0, tau_pre_ns 10.9 at tt.

Seen next: cmp_delay at ss_cold and one other corner stopped at the first step
of the transient ('timestep too small', node xa.xst2.xch1.1): 1e12 H in the
transient. Fix: the inductors are 1 pH through the transient (a short, the
comparator held at its auto-zero point) and `alter`ed to 1e12 H before the .ac.
cmp_delay then ran at all four corners (tau_ns 27.5-36.0).
