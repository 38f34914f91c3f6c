# cmp_delay: a delay spread that followed ngspice's gmin

With the high-impedance nodes moved to the capacitors' top plates, cmp_delay at tt
read a delay spread of 3.75 ns (limit 1.5) that fell linearly from the dark
crossing (38.8 ns) to the full-scale one (35.1 ns). The delay tracked the time
each column had waited below its trip, not its level.

Scratch runs of the tt deck (plain ngspice on signoff's netlist) split it:

| variant | spread_ns |
|---|---|
| A and g on bottom plates (as before) | 0.02 |
| A on top, g on bottom | 0.02 |
| A on bottom, g on top | 3.50 |
| g on top, hold cap as a plain C of the same value | 0.02 |
| g on top, hold cap as the same C behind 55 mOhm (the kit model's series R) | 3.75 |
| g on top, reltol 1e-5, or vntol 1e-10 and abstol 1e-15, or trap, or a 0.5 ns step | 3.49-3.76 |
| g on bottom, ls_down's input pair cut to 1u/0.5u | 3.40 |
| the same with gmin 1e-15 | 0.09 |

The drift was in A - B of the full-scale columns (0.16 mV over the 9 us they
waited below their trip), while a comparator at rest kept its hold within
10 uV. The 55 mOhm cannot do that in silicon, and the device models carry the
junction and channel leakage themselves, so ngspice's gmin conductance was the
leak. Cause: the default gmin of 1e-12 S on the floating nodes. Fix: cmp_delay
and offset set gmin 1e-15 for their transients (cmp_delay restores 1e-12 for its
.ac, whose operating point does not converge without it). The spread then read
0.10 / 0.05 / 0.04 / 0.59 ns over the four corners with g on the top plate.
