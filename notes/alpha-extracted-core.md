# alpha on the extracted comparator core

The project row alpha (ramp to summing node gain, at least 0.4) read 0.477-0.482
on the schematic at the four corners and at every crossing. On the first drawn core
it reads 0.402 / 0.408 / 0.393 at tt / ss_hot / ff_hot (cmp_delay through
`signoff sim signoff/pier_slope.toml cmp_delay`, extracted netlist, capacitance
only), so the row is unmet at ff_hot and stands on signoff/pending.

Attempt 1 (the layout as first drawn). The extraction puts 12.5 fF on a to vss and
couples a to the nodes that move against it: 1.06 fF to stage2's gate g and 0.49 fF
to pout, which the preamp gain (about 12) multiplies, and 3.7 fF to the tail node t.
The schematic's estimate was 2 fF. Cause: g's TopMetal2 leads run down across a's
TopMetal1 bar under the capacitor array, and a's bar spans the whole core row.

Next: route g's leads outside a's bar (g's bar nearest the array, its drop clear of
a and b) and shorten a's bar. Not yet drawn or run.
