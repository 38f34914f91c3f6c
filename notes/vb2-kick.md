# Stage2 load kicks the vb2 line

Seen: cmp_delay at tt. Conversions after a full-height ramp: the dark column
(crossing about 200 ns after the ramp starts) tripped 6.6 ns early against
the others (spread_ns 6.7); after the 64-clock reset-level ramp the spread
was 0.2 ns.

Cause: at the ramp reset every tripped column's out falls from vdd to 0.
The stage2 load's gate-drain overlap and its channel (the load leaves
triode) couple about 7 fC per column into vb2. Six columns moved the line
about 7 mV; the bias diode (1 uA, 4.5 pF on the line) brings it back with a
time constant near 450 ns, so the dark column's crossing, 470 ns after the
reset edge, still saw vb2 a few mV low: more load current, a stage2 trip
point higher by dI/gm2, an early trip. Check: the same bench with vb2
buffered to the comparators by an ideal follower gave spread_ns 0.68.

With 256 columns on the line the kick is 40 times larger.

Fix: open (see the report).
