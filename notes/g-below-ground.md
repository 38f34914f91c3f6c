# Stage2 gate pulled below ground after a trip

Seen: cmp_delay at tt, first run. The dark column, converted after a
full-height ramp, tripped about 7 ns earlier than the others.

Cause (one of two): once the pair had switched (A far above its trip) the
7/8 mirror pulled the preamp output to 0 V, and the hold cap carried the
stage2 gate about 50 mV below ground for the 11 us of the ramp. The az2
switch (gate at 0 V, drain at out = vdd) then conducted in weak inversion
into the gate, and the hold cap came back with a different charge.

Fix: a clamp follower in the preamp (XMCL, gate on the B-side cascode node)
holds the preamp output near 0.35 V after a trip; it is off near a trip.
The gate now stays above ground, so the switch sees a negative Vgs. The A
switch gains the same way (its low side no longer sits at 0 V).
