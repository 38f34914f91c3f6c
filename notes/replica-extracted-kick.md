# Replicas with the drawn core: the vb2 line kicked by 255 trips

Seen: the channel decks' replica groups, and those of the ramp, cmp_kick and
level_shift benches, were built from the schematics, so the 255 replica columns
carried none of the drawn core's wiring while the live columns carried all of it.
`make replica` now builds them from the extracted core (`signoff extract`, the same
netlist the benches simulate). With that, cmp_kick at tt read kick_shift_lsb 0.255
against at most 0.2: a live column tripping 1 to 32 counts after the other 255
moved by -0.13 to -0.26 LSB, and the vb2 line dipped 1.28 mV.

Cause: the extraction couples each stage2's local load gate lb to the shared vb2
line by 0.17 fF (XM2S's gate stub beside its drain stub, and the lb stub crossing
vb2's track). lb moves at every trip, and 255 trips put about 4 fC on vb2, whose
only hold was 2.4 pF and the 1 uA diode. Dropping the replicas' couplings to vb2
alone (a copy of the run deck) brought kick_shift_lsb back to 0.014; dropping
those to az1, az2 or vbt changed nothing.

Fix: vb2's track moved next to the NMOS row, so XM2S's gate stub is short
(lb to vb2 0.135 fF), and vb2's decoupling grew from 50 x 50 um to 100 x 100 um
of cap_cmim (9.8 pF) in the bias block. A 110 um square alone gave 0.089 LSB at
tt (copy of the run deck). With both, cmp_kick reads 0.105 LSB at tt and 0.133 at
ff_hot (`signoff sim`, vb2's track in its final place), and 0.091-0.112 LSB at the
five crossings of make crossings (final layout).

Also seen with the extracted replicas: ramp.trip_disturbance_lsb rose from
0.16-0.35 to 0.30-0.44 LSB over the four corners (limit 0.5). Part of it is the
summing node's couplings to pout and g, which the preamp's gain multiplies near a
trip and which vanish once the preamp has switched, so each trip changes the ramp's
load more than on the schematic. With pout's drop moved away from a (a to pout
0.39 to 0.19 fF) the ramp bench reads 0.399 LSB at tt, and make crossings 0.19-0.49
LSB, 0.489 at ss_cold_fast_passives. channel_m2 at tt took about 15 min of CPU time
against 6 min with the schematic replicas.
