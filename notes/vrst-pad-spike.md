# vrst pad ripple figure read 40 mV

Seen: bench ramp at tt, the first vrst figure (largest minus smallest pad level
over the run) printed 40 mV, which would have put the start levels 400 LSB apart.
The start levels themselves agreed within 0.005 LSB.

Cause: the reset dump (about 13 mA at its peak) through the external capacitor's
1 nH and 0.1 ohm gives a spike of a few tens of mV for a few ns at the pad. It is
over long before the ramp is released; the figure measured the spike, not the
level that the next ramp starts from.

Fix: the pad is now sampled at quiet times: its sag over a full ramp
(vrst_pad_sag_uv, 26 uV) and its return after the dump, 2 ns before the next
release (vrst_pad_return_uv, 0.14 uV). The start levels (reset_residue_lsb)
remain the figure that the specification of vrst is held to.
