# Measurement cases: a missing figure read as a pass

Seen: a known-answer case of the delay measurement that checked a figure under a
name the measurement never defines (a per-level crossing count printed with echo
but held in another vector) printed case_result = pass.

Cause: the closing checks of the generated cases (tests/gen_row_measure_cases.py,
check_lines, and tests/gen_block_measure_cases.py, checks) failed a case only when
`abs(figure - value) gt tolerance` held. ngspice evaluates a condition on a vector
that does not exist as false after a warning, so a figure that was never computed
passed. The block generator copied each figure into one vector first, so a missing
figure kept the previous check's value.

Fix: each check now sets a flag only when `abs(figure - value) le tolerance` holds,
and fails the case when the flag is not set; the block generator starts each check
from a sentinel of 1e30. Every case was regenerated and all 54 passed before the
new cases were added, so no earlier case rested on a missing figure. A check on a
made-up figure name now fails (tried on a copy of delay_measure_known, outside the
repository). The delay measurement's crossing counts are held in the vector cx and
the cases check cx[0] and cx[1].
