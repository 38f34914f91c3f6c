# Planted fault: the ramp patch no longer applied

Seen: the clean-clone CI run at ca19662 ended SIGNOFF FAIL for pier_slope with
every spec item met (40 of 40) and the goal met: "fault_circuit_model: patch
exited with 1: 1 out of 1 hunk FAILED" on ip/ramp.sp.

Cause: the junction-area rule (note "Junction areas of the MOS devices") changed
as, ad, ps and pd of ramp's XMP1, the line that tests/faults/fault_circuit_model.patch
rewires. Only fault_circuit's patch had been checked against the changed netlists.

Fix: the patch's removed and added lines carry XMP1's new areas; the fault itself
(XMP1's drain on the ramp line) is unchanged. All four patches under tests/faults
apply with `patch -p1 --dry-run` to a copy of the tree at ab68104, and the next CI
run applied them.
