# cmp_load: the auto-zero ramp load read across the switch releases

Seen: writing the known-answer cases of cmp_load's measurement. ramp_c_az_ff
(the ramp's load while az1 holds A) was the charge from 1.21 to 1.23 V of the
pre-ramp. The pre-ramp passes 1.2234 V at the az1 release (1.2 us) and 1.23 V at
about 1.256 us, after the az2 release as well, so the charge both releases put
on the ramp counted as load. A case with 40 fF and 2 fC at the az1 release read
140 fF that way.

Fix: the levels are 1.205 and 1.22 V, both passed before the release, and the
measurement takes the release time and prints 9999 unless the ramp passes both
levels before it (case cmp_load_measure_az_released). cmp_load at tt:
ramp_c_az_ff 139.6 to 103.5 fF, the value the comparator datasheet gives; no
other figure changes.
