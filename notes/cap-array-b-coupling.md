# Drawn comparator: the column level moved the trip through b's coupling

Seen: the first drawn core (a 2 x 3 core of unit caps, a and b on the diagonals,
in a ring of dummies) passed DRC and LVS, but cmp_delay on its extracted netlist
gave spread_ns 5.6 at tt (0.1 on the schematic), the delay growing by 1.1 ns for
every 0.2 V of column step.

Cause: the TopMetal2 lead of the upper b unit crossed the unit of Cr, whose
bottom plate (the ramp) reaches 0.6 um past the MIM. b saw the ramp through
0.10 fF and the column line through 0.05 fF. At a crossing the ramp stands
higher by exactly the column's fall, so b moved by (0.10 - 0.05) fF / 224 fF
per volt of step, about 0.24 mV/V, which the ramp must make up at A (about
5 ns/V at 117 V/ms).

Fix: one mirror-symmetric core row, A B G G B A, in a ring of 18 dummies. No top
plate lead crosses another signal unit, and b sees the ramp and the column line
alike (0.055 fF each), so their opposite swings cancel on b. spread_ns 0.02-0.65
at the four corners (cmp_delay, extracted).

Seen next: with B A G G A B, alpha_ramp read 0.391 at tt: a sat beside g, which
swings by the preamp's gain times a. A B G G B A with the two g leads pulled
together (so the g bar stays clear of the a and b drops) and empty tracks beside
a, b and g in the channel gave alpha_ramp 0.402 at tt.
