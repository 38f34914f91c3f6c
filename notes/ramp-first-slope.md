# Ramp slope 9% high in the first cut

Seen: bench ramp at tt printed slope_v_per_ms = 127.7 with 40 integrator caps
(150.3 pF), against 117.2 V/ms.

Cause: the integrator was sized for 20 uA, but the 20 mirrored units deliver
21.6 uA at tt (ramp_current_ua): the bias line and the mirror do not sit at the
same drain voltages, so the copy is not 1:1. The capacitance was right (169 pF).

Fix: size the integrator from the measured current: C_total = 21.64 uA /
117.2 V/ms = 184.6 pF, so 44 caps (165.3 pF). The bench now prints 117.31 V/ms
at tt, and ramp_current_ua and ramp_cap_pf beside the slope.
