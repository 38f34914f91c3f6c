# Channel decks: operating point failed, then each digital event repeated it

Seen: channel_m2 at tt ran over 20 minutes without finishing; a 0.1 us piece of
it took over 10 minutes. The log showed gmin and source stepping failing and a
transient operating-point search, again and again.

Cause, found by cutting the deck down one part at a time: (1) before a row both
pixel gates are off, so FD floats; (2) the logic's outputs are defined only from
its first evaluation, in the first time step, so at ngspice's operating point
az1 and az2 read low and every comparator's summing node, B node and stage2
gate floated. A node held only by junction leakage leaves the operating point
to gmin; XSPICE then recomputes it at every digital event of the start-up.

Fix (bench side): az1, az2, ramp_rst and pix_rst pass an sg13g2_or2_1 with the
bench's power-on pulse (high until 10 ns), as a chip's power-on reset holds
them; by then the logic holds ramp_rst, az1 and az2 high itself (its reset
state), and FD holds its reset level. The operating point converges directly.
A first attempt tied FD to its level through 1e12 H; the transient then stopped
at 10 ps with 'timestep too small', and the inductor was removed.
