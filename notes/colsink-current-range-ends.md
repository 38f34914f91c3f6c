# Colsink bench: the current change left out the ends of the swing

Seen: the known-answer cases of the column sink measurement, a current rising 0.5%/V
and one falling 1%/V over the swing 0.6-1.8 V, read current_change_pct 0.5986 and
1.1939 against 0.6012 and 1.1988. In the colsink bench at tt the lowest current in
the range came from the sweep point one step above 0.6 V.

Cause: `meas dc ... max` and `min` with from and to take only the sweep points inside
the range. The ends of the range are found by interpolation (fd_s where the column
crosses 0.6 and 1.8 V), and a sweep point that sits at an end in exact arithmetic can
fall just outside it in rounding, so its current is not counted.

Fix: the measurement also reads the current at the column's 0.6 V and 1.8 V by
interpolation (i_low and the new i_top) and takes the change over those two and the
points inside. colsink at tt by `signoff sim`: current_change_pct 0.166133 before,
0.167243 after. The other figures are unchanged.
