# Sequencer lines' edge at the far column

Seen: counter.sdc gave the lines from the shared sequencer (rst_n, clr, win,
inv) a 0.5 ns transition, while its own figures for one line (about 5 mm of
Metal4 across the 256 columns, 3.2 kohm, 0.8 pF of wire and 0.8 pF of cell
inputs) give a far-column edge of 2.9 ns 20-80% (4.6 ns 10-90%) even from an
ideal driver. With a 3.1 ns edge in the SDC, OpenSTA on the routed netlist (stock
flip-flops, the old SDC) found four pins over the Liberty's 2.51 ns maximum
transition at the slow corner, the first cell of each line (input1, input4,
input5 and the hold buffer hold22), while setup slack stayed positive.

Cause: the line was stated as one unrepeated RC line, and the SDC took the
driver's edge instead of the far column's.

Fix: every line is repeated by one sg13g2_buf_8 every 64 columns, so each
repeater drives 0.8 kohm and 0.41 pF. At the slow Liberty the far column sees
0.39 ns (0.34 ns out of the repeater, 0.19 ns of segment RC) and 2.8 ns of delay
(the sequencer's clock-to-output 0.36 ns and four segments of 0.60 ns), inside
the 3.0 ns input delay. At the fast Liberty the near column sees 0.12 ns and
0.35 ns. The SDC states these as -max and -min transitions, and counter_flow
prints the maximum transition, capacitance and fanout violations at the slow
and fast Liberty, held at 0.
