# Model bench: probes inside the extracted comparator

Seen: the first model bench at tt stopped in the cmp_delay deck: "Transient op
failed, timestep too small", and every delay figure read 9999. The same deck passes
as a bench of signoff.

Cause: the deck closes the ac comparator's loops through inductors on nodes inside
the comparator (xa.xpre.ob, xa.xst2.g). The extracted netlist is flat, so those
nets are xpre_ob and xst2_g inside the cell, and signoff rewrites such probes when
it composes a deck. model/blocks.py composed the deck as written, so the inductors
hung on new, floating nodes.

Fix: model/blocks.py rewrites a nested probe x.a.b to x.a_b wherever a_b is a net of
the netlist that signoff hands the command. cmp_delay then gave the same figures as
its own bench (delay_ns_k1 49.88 ns at tt, both runs).
