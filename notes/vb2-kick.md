# Stage2 load kicks the vb2 line

Seen: cmp_delay at tt, first cut. Conversions after a full-height ramp: the dark
column (crossing about 200 ns after the ramp starts) tripped 6.6 ns early against
the others (spread_ns 6.7); after the 64-clock reset-level ramp the spread was
0.2 ns.

Cause: at the ramp reset every tripped column's out falls from vdd to 0. The
stage2 load's gate-drain overlap and its channel (the load leaves triode) couple
about 6-7 fC per column into vb2, the PMOS gate line that all 256 loads shared.

First fix (the comparator's first cut): a replica load driven in antiphase (an
inverter on out and a second PMOS on vb2). cmp_delay's spread fell to 0.3 ns.

Seen again: bench cmp_kick at tt (a live column tripping 1 to 32 counts after the
other 255, against the same column tripping before them). The antiphase charge
comes at the inverter's sharp edge while the load's charge follows out's slow
rise (tau about 30 ns): with 255 columns the line dipped 35.5 mV, and a column
tripping 8 counts after the others moved by -3.98 LSB (-1.02 LSB at 1 count,
-0.48 LSB at 32). The net charge per edge was near zero, so cmp_load's figure
(charge per edge) had not shown it.

Fix: no stage2 output edge reaches a shared PMOS gate line. Each stage2 mirrors
its load from a local PMOS diode (one unit, 1 uA, fed by an NMOS unit on vb2, now
an NMOS line from the bias block); the load's kick lands on the local gate and
is gone in about 10 ns. The inverter and replica load are removed. cmp_kick at tt
after the fix: kick_shift_lsb 0.020 (worst of the six spacings), vb2 moves
0.14 mV; cmp_delay spread_ns 0.17, delay_ns 40.3, tau_ns 29.0. Cost: 1 uA more
per column (3.3 uW), less the 1.75 uA the replica load drew while out was high.
