# Ramp: the columns' load changes with the image

Seen: the ramp bench with its placeholder load (one linear 18 pF capacitor) gave
an INL of 0.005 mV, and the current changed by 0.01% over the span. With one
live comparator and 255 replicas on the ramp (replicas at 0.53 V through the
first full ramp, so no trip in its span; at 1.2 V through the second, so all
trip at its middle), the bench gave, over the four corners, ramp_inl 0.71-1.11
mV (limit 0.5), ramp_current 0.50-0.61% (limit 0.4) and at tt a trip disturbance
of 3.75 LSB at the span top (budget 0.5).

Cause: a scratch run of three comparators on an ideal ramp with an ammeter each
(column steps 0, 0.5 and 1.17 V) read each column's ramp-side capacitance as the
ramp rose: 56.2-56.6 fF while its summing node A sits more than about 0.1 V below
its trip, 52.2-53.1 fF near and past the trip. Far below the trip the pair's A
side would carry the whole tail current, but its drain cannot fall below its
cascode's source (vcas + Vsg, about 1.43 V) while the tail node sits near 1.5 V:
the A device sits in triode with a full channel, and its gate takes the whole
W L Cox. So every bright column loads the ramp with about 4.4 fF more until the
ramp comes near its level; with 255 columns that is 1.1 pF of 184 pF, and the
slope moves by 0.6% with the image. The trip itself moves the charge by less
than 0.01 fC (cmp_load), as the plan's budget asked; the plan had not counted
the load before the trip.

Attempt 1 (this change): three times the ramp's charge per volt (60 source
units, about 65 uA; integrator 143 x 50 um x 50 um, 537 pF; reset switch W = 180
um, three times the first cut's W/L = 60/0.45, which measured 46 ohm at ss_cold
and 69 ohm at ss_hot). Bench ramp at tt: ramp_inl 0.24 mV, ramp_current 0.19%,
trip_disturbance_lsb 1.25, reset_residue_lsb 0.021, slope 117.5 V/ms. The two
locked rows are met; the disturbance stays over its 0.5 LSB budget (pending).

Attempt 2 (the cause, in the preamp; notes/preamp-a-triode.md): each input
drain on its own NMOS diode with no cascodes, so the summing node's device stays
saturated over its whole swing; pair W=6u L=0.5u. Each column's load now moves by
1.6 fF over its swing (49.5-51.1 fF, scratch run at tt). Bench ramp, all four
corners: trip_disturbance_lsb 0.345 / 0.337 / 0.229 / 0.157 at tt / ss_cold /
ss_hot / ff_hot (budget 0.5), ramp_inl 0.086-0.115 mV, ramp_current
0.079-0.103%.
