# Counter power read low on the scan flop

Seen: the counter's flip-flops were mapped to sg13g2_sdfrbpq_1 with the scan
input held off (flow/dff_map.v, step 4 of note "Counter power counting every
clock"), because OpenSTA read it at 5.2 uW held and 9.6 uW toggling against 6.4
and 11.3 uW for sg13g2_dfrbpq_1. The counter then read 43.45 uW counting every
clock.

Cause: the scan flop's CLK pin in the typical Liberty has internal-power groups
for the scan states and for D = Q with SCE low, but none for the functional
toggle states (D != Q with SCE low). On a toggling clock OpenSTA falls back to
the pin's unconditioned group, which is lower. The plain flop characterises all
six D, RESET_B and Q states. The two cells were compared on unequal
characterisations, not on their power.

Fix: flow/dff_map.v and its DFF_MAP_FILE line were removed, so the stock mapping
places sg13g2_dfrbpq_1 again. The same flow then read 49.86 uW counting every
clock (setup slack 4.03 / 4.69 ns, hold 0.08 / 0.05 ns at the slow / fast
Liberty, no route violation). With the sequencer lines' real edges in the SDC
(note "Sequencer lines' edge at the far column") it reads 50.31 uW. The plan's
45 uW counter budget is missed.
Compare two cells' power only where both Liberty entries characterise the same
states.
