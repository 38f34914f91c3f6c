# Preamp: the summing-node device in triode far below its trip

Seen: the ramp bench gave trip_disturbance_lsb 1.24 at tt (budget 0.5);
notes/ramp-column-load.md. A scratch run at tt (three comparators on one bench
ramp, 1.2 -> 2.6 V at 116.7 V/ms, an ammeter each, column steps 0, 0.5 and
1.17 V; ramp-side C over 50 mV windows of the ramp) read 56.5-56.6 fF per
column while A sat far below its trip and 52.2-53.2 fF near and past it.

Cause: the A device (XMA) drove out through a PMOS cascode (XMCA). Far below
its trip it carries the whole tail current, but its drain cannot fall below
the cascode's source (vcas + Vsg, ~1.43 V) while its gate sits ~0.5 V below
its auto-zero level: it sat in triode and its gate took the whole W L Cox.

Fix: no cascodes (XMCA, XMCB removed). Each input drain sits on its own NMOS
diode (XM3 on B as before, new XM3A on A), so A's drain stays at one NMOS Vgs
(0.77-0.96 V in the scratch run above, with the first fix's 8u/1u pair)
while A goes down to 0.30 V: saturated. A's current reaches out through two
1:1 mirrors (XM5 into a PMOS diode XM8, XM7 into out),
B's through the 7/8 mirror XM4 as before, so a up -> out down is kept, the
auto-zero ties (A to out, B to ob), stage2, ls_down and the benches' loop
probes are unchanged. The clamp XMCL has its gate on vc2 (the B-side cascode
node it used is gone). The preamp draws 6 uA more (the two mirror branches).

A first sizing with the A-side NMOS mirror at W=2u L=2u and the PMOS mirror at
W=4u L=2u gave noise input_uv 402.7 at tt (was 316.5): over the 400 limit.
Present sizing (NMOS W=4u L=4u as XM3, PMOS W=1u L=2u, strong inversion):
379.96 uV at tt.

Figures at tt after the fix (signoff sim, one corner, nominal devices for
offset): ramp trip_disturbance_lsb 0.904 (was 1.24), inl_mv 0.185,
current_change_pct 0.160, reset_residue_lsb 0.0056; cmp_delay delay_ns 41.43,
spread_ns 0.19, recovery_ns 45.83, tau_ns 28.99, alpha_ramp 0.462; az_loops
pm_preamp_deg 96.9, pm_stage2_deg 99.4; offset_mv -3.05, droop_lsb_93us 0.066;
noise input_uv 380.0; cmp_kick kick_shift_lsb 0.020.

Scratch run after this first fix, per column: 49.6-50.1 fF far below the
trip, 53.3 fF at it, 52.7-53.2 fF past it. The triode step was gone; what is
left is the pair's own Cgs bootstrap: far below the trip the tail node
follows A (Cgs nearly bootstrapped out), near the trip it moves half as much.
A 3.7 fF swing; noise input_uv at ss_hot 417.6 (over 400), ss_cold 340.0;
ramp trip_disturbance_lsb 0.808 at ss_cold.

Second step: the swing scales with the pair's gate area, and a higher W/L
pair refers the added load devices' noise down. Scratch runs (same bench,
tt) of the integral of the ramp-side C difference between a column that
trips mid-ramp and one that does not, 1.25-2.25 V: 1.97 fF.V at 8u/1u, 1.04
at 8u/0.5u, 0.81 at 6u/0.5u, 0.56 at 4u/0.5u (the bench's disturbance came
out at about 0.47 LSB per fF.V for the old and the first new circuit).
Noise deck at ss_hot with each pair: 417.6 uV (8u/1u), 347.2 (8u/0.5u),
363.6 (6u/0.5u), 393.6 (4u/0.5u); 355.2 with 6u/0.5u and the PMOS mirror at
L=4u. Chosen: pair W=6u L=0.5u, PMOS mirror W=1u L=4u.

Per column after the second step (scratch run at tt): 49.5-49.7 fF far
below the trip (50.2 fF at the lowest A, 0.53 V below its trip), 50.7-50.8
fF at the trip, 50.8-51.1 fF past it: a 1.6 fF swing, still above the
0.35 fF aimed at, but the ramp bench meets its budget (below).

Third step: with the new pair and the clamp still W=1u L=2u, the offset bench
at ff_hot gave droop_lsb_93us 0.45 (limit 0.25; 0.08 before): the scratch run
showed out held at only 0.19 V after a trip (the old clamp held 0.35 V), so
the A switch (gate at 0 V, source on out) leaked from A over the 93 us hold
past a full-height ramp. Fix: clamp W=4u L=1u; scratch run at tt: out 0.40 V
after a trip; droop at ff_hot 0.023 LSB.

Figures on the present circuit (signoff sim, one run per bench and corner,
offset with nominal devices), tt / ss_cold / ss_hot / ff_hot:
- ramp trip_disturbance_lsb 0.345 / 0.337 / 0.229 / 0.157 (was 1.06-1.36);
  inl_mv 0.098 / 0.097 / 0.086 / 0.115; current_change_pct 0.090 / 0.079 /
  0.086 / 0.103; reset_residue_lsb 0.0055 / 0.0037 / 0.0043 / 0.0113
- cmp_delay delay_ns 41.70 / 37.97 / 46.08 / 45.98; spread_ns 0.11 / 0.10 /
  0.11 / 0.67; recovery_ns 49.58 / 44.85 / 59.20 / 56.21; tau_ns 28.99 /
  27.51 / 35.99 / 29.86; alpha_ramp 0.479 / 0.481 / 0.482 / 0.477
- az_loops pm_preamp_deg 92.3 / 94.0 / 94.6 / 90.3; pm_stage2_deg 96.3 /
  96.4 / 99.4 / 96.1
- offset offset_mv -3.59 / -4.27 / -4.65 / -2.70; droop_lsb_93us 0.015 /
  0.016 / 0.013 / 0.023
- noise input_uv 319.2 / 290.1 / 353.7 / 367.3 (flicker_share 0.17 / 0.17 /
  0.25 / 0.42)
- cmp_kick kick_shift_lsb 0.023 / 0.019 / 0.022 / 0.025

Per column on the present circuit (scratch run at tt): 49.5-49.7 fF far below
the trip (50.2 fF at the lowest A, 0.53 V below its trip), 50.7-50.8 fF at
the trip, 50.8-51.1 fF past it: a 1.6 fF swing, above the 0.35 fF aimed at;
the ramp bench meets its budget at every corner.

Worse than before: spread_ns at ff_hot 0.67 (was at most 0.28), recovery_ns
up to 59.2 (was at most 50), offset_mv at ss_hot -4.65 (was at least -4.2),
pm about 10 deg lower, flicker share at ff_hot 0.42, and the preamp draws
6 uA more (the two mirror branches). Not run: channel_m2, channel_full.

On the present circuit A's drain (da) was read at tt in a copy of the
cmp_delay deck with da and A probed, its core extracted as in the bench:
0.82-0.97 V while A is at or below its trip, A going down to 0.38 V at the
1.0 V step. da falls to 0.72 V only with A far above its trip, where XMA is
off. The preamp's netlist comment gives this range.
