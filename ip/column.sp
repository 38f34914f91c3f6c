* pier-slope: column (one per column; a level above the leaves)
* The column sink that biases the pixel's source follower on the column line,
* the comparator core (preamp, stage2, Cr, Cp, Cb) and the 3.3 V -> 1.2 V level
* shifter whose output goes to the counter. Included by the decks, not listed
* as a cell, so the leaves' own views are the ones simulated.
* Ports: col (column line from the pixel), ramp (shared ramp), out (to the
* counter, 0..vddl), az1 az2 (0..vdd, from the shared ls_up drivers), bias lines.
.subckt column col ramp out az1 az2 vbn vbnc vbt vb2 vdd vddl vss
Xsink col vbn vbnc vss colsink
Xcmp ramp col cmp_o az1 az2 vbt vb2 vdd vss comparator
Xlsd cmp_o az2 out vdd vddl vss ls_down
* estimated wire load: comparator output to level shifter, a few um of Metal1
Cw_cmp cmp_o vss 2f
.ends column
