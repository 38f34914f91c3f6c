# alpha on the extracted comparator core

The project row alpha (ramp to summing node gain, at least 0.4) read 0.477-0.482
on the schematic at the four corners and at every crossing. On the first drawn core
it read 0.402 / 0.408 / 0.393 at tt / ss_hot / ff_hot (cmp_delay through
`signoff sim signoff/pier_slope.toml cmp_delay`, extracted netlist, capacitance
only), so the row was unmet at ff_hot.

Attempt 1 (the layout as first drawn). The extraction put 12.5 fF on a to vss and
coupled a to the nodes that move against it: 1.06 fF to stage2's gate g and 0.49 fF
to pout, which the preamp gain (about 12) multiplies, 2.4 fF to the pair's drain da
(gain about -2) and 3.7 fF to the tail node t. Weighting each coupling by (1 - gain
of the far node) gave about 46 fF of load on a, against about 8 fF of wiring in
the schematic. Cause: g's TopMetal2 leads ran down across a's TopMetal1 bar under
the capacitor array, pout's 1 um Metal4 lead came down right over the pair's a gate
stubs, and a's track sat low in the channel, so its gate stubs ran beside the
pair's drain and tail stubs for 3 um.

Attempt 2 (this layout). Each change was weighed by extracting a copy of the
script's output with labels on the inner nets (magic, the kit's rc file, the same
commands as the sign-off's extraction) and summing the weighted load on a:

| change | weighted load on a |
|---|---|
| first layout | 46.0 fF |
| g's bar nearest the array, so no lead crosses another net's bar | 36.3 fF |
| a and b first in the channel tracks (short gate stubs) | 31.6 fF |
| the bars on TopMetal2, the leads running straight into them | 28.9 fF |
| g and pout dropped in lanes 5.5 um outside a and b beside the pair | 27.1 fF |
| g in the right lane, near stage2's devices (g's track 20 um shorter) | 27.7 fF |
| pout in the right lane too, 18 um from a's drop | 24.9 fF |

Routing g and pout up over the array and down outside it gave 23.6 fF, but added
about 9 fF on pout and 4 fF on g, which slowed the preamp (decision_delay 59.4 ns at
ff_hot against 60), so the lanes were kept. About 7.4 fF of a's remaining load to vss
is the fringe of its two unit top plates to the neighbouring units, the same for
every unit of the array and not moved by the pitch (3.3-3.8 fF a unit at pitch 10,
14 and 20 um). With the core drawn this way (and the track order of the note on the
replicas' kick), cmp_delay on the extracted core reads alpha 0.437 / 0.442 /
0.442 / 0.430 at tt / ss_cold / ss_hot / ff_hot (`signoff sim
signoff/pier_slope.toml cmp_delay --corner C`, one run each), and the row is met.

The wiring also slows the preamp: tau_pre_ns is 27.9-32.4 ns on the extracted core
against 11.4-13.8 ns on the schematic. The preamp's output pout carries about 23 fF
of wiring (15 fF of it the hold capacitor's bottom plates to the substrate) and g
about 14 fF (8 fF of it the top plates' fringe), and 0.25 fF from g to stage2's
output is multiplied by stage2's gain of about 50. decision_delay (58.4 ns at
ss_hot) and recovery (95.7 ns at ss_hot) are met with little margin because of it.
