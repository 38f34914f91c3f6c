# Replica groups: m= on a subcircuit instance stops one level down

Seen: the first channel deck with replica groups (`column ... m=32`) loaded the
ramp and bias lines as one column, not 32 (the ramp's slope did not move when
the group was added).

Cause: ngspice multiplies the devices of a subcircuit instance given m=, but the
multiplier does not reach kit devices inside subcircuits two levels down (the
comparator's preamp and stage2 under the column).

Fix: benches/lib/gen_replica.py writes each leaf and level as NAME_rep with a
`mult` parameter that multiplies every kit device's m and every plain
capacitor's value (`make replica`, into build/bench/column_rep.sp); the channel
and ramp benches use column_rep and comparator_rep.
