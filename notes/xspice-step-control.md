# Channel decks: five thousand time steps per 0.3 us

Seen: with the operating point fixed, channel_m2 at tt still needed about
2.5 minutes per 0.3 us (5039 time points, 17 ps on average), which puts one
8.45 us row near an hour.

Cause: ngspice cuts trtol from 7 to 1 when XSPICE devices are present ('Reducing
trtol to 1 for xspice A devices'), and the sign-off's reltol of 1e-4 tightens
the local truncation error ten times more; every clock edge (a 0.3 ns source
edge and a standard-cell buffer's tens-of-ps edge) then took about 50 steps.

Fix: the channel decks set `.option xtrtol=7 reltol=1e-3` (ngspice's defaults),
the clock reaches the logic's bridge without a standard-cell buffer (it drives no
analog block), the live columns went from eight to four, and the result bits
pass an XSPICE AND with done before their bridges, so the counters' toggles make
no analog edges. With eight live columns and no clock buffer, 0.3 us took
1078 points and 27 s; with four, a whole channel_m2 row (8.45 us) runs in
about 10 minutes at tt. The decks have not been compared with a run at the
sign-off's own tolerances.
