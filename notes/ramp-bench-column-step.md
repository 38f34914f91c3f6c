# Ramp bench: a column step inside a 32-clock reset read as restart error

Seen: bench ramp with the replica load at ss_hot: reset_residue_lsb 0.1016
(row ramp_restart, max 0.1); the held level before the first full ramp sat
0.098 LSB below the others.

Cause: the bench stepped the columns (1.7 to 0.53 V, and later to 1.2 V) inside
the 32-clock resets before the full ramps. The step pushes charge through Cp
and Cr into the held ramp line while the comparators' summing nodes settle;
a row never does that (it moves its columns 180 clocks before the first signal
ramp).

Fix (bench): the first step comes 34 clocks into the pre-ramp, the second 1262
counts into full ramp 1, after its replicas have tripped and past the span;
no column moves within a 32-clock reset. reset_residue_lsb 0.0037-0.0113 over
the four corners.
