# Recovery: the trip level and the preamp's clamp

Seen: with the auto-zero releases three clocks earlier (az1 at 21, az2 at 26 clocks into
the pre-ramp, to bring d back into its window), cmp_delay at ss_hot on the extracted core
read recovery_ns 103.81 against the recovery row's 100 (95.69 with the releases at 24 and
29).

Cause: recovery is timed from the ramp falling below the trip level of the dark column
(8 LSB below the stored level) to stage2's output falling. Once the ramp is back at vrst
that column is left with 18 LSB of overdrive instead of 21, and a scratch run that saved
the inner nodes showed A - B only -2 to -6 mV while the preamp output climbs from its
clamp (0.35 V at ss_hot) to its trip level (about 0.88 V): the rise is an exponential
approach on the preamp's pole, so a smaller overdrive costs time directly. Copies of the
ss_hot deck (scratch, not committed) gave, with the releases at 21 / 26: the pout-to-vss
coupling of the extraction times 0.7, 98.77 ns; a lower preamp gain (XM6 0.7u, XM4 3.3u),
104.41 ns although tau_pre fell from 32.4 to 24.2 ns; the clamp XMCL at W=2u L=0.5u
instead of 4u/1u, 101.65 ns.

Fix: az1 at 22 and az2 at 27 (d 34.85 at ff_hot, note "Trip reference d above its
window") and the clamp at W=2u L=0.5u: the same W/L with a quarter of the junction on
the preamp output, and a clamp level of 0.46 V at tt instead of 0.40. cmp_delay by
`signoff sim` on the extracted core, before stage2's mend (note "stage2's time constant
below 25 ns at ff, 3.6 V, -20 C, slow passives"): recovery_ns 78.23 / 72.73 / 98.58 / 85.88 at tt /
ss_cold / ss_hot / ff_hot, and 98.66 at the crossing ss_hot_narrow_gap. The margin at
ss_hot is 1.4 ns; with stage2's mend the CI run reads 98.88 ns there.
