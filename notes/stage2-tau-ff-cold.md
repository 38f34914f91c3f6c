# stage2's time constant below 25 ns at ff, 3.6 V, -20 C, slow passives

Seen: `make crossings`, bench cmp_delay at ff_cold_slow_passives: tau_ns
23.32 against the stage2_tau row's 25-45 ns. The other four crossings gave
26.2-31.3 ns, and the sign-off corners 27.5-36.0 ns. This is the case L7 of the
review of the first landing, found again on the same bench.

Cause: cmp_delay still loads stage2's output with 3 fF for ls_down, so the
figure is that of the old bench load. Fast devices at -20 C and 3.6 V give
stage2's output node its lowest resistance, and the wcs cap_cmim does not
reach the output node, whose capacitance is devices and wire.

Fix: open. The comparator benches are being changed to load stage2 with the
real ls_down and cell input (L1), which raises the output capacitance; the
crossing is rerun by `make crossings` after that change.

Seen again on the drawn core: `make crossings` with the comparator's extracted
netlist in every bench (after the replicas and the layout were reworked) gave tau_ns
22.68 at ff_cold_slow_passives, and 25.5-34.5 at the other crossings. The drawn
output node carries less capacitance than the schematic's estimate did (tt: 28.0 ns
drawn, 34.3 ns on the schematic). The obvious mend, more capacitance on stage2's
output, conflicts with decision_delay at ss_hot (58.4 ns against 60), because the
drawn wiring also slowed the preamp's pole from 11-14 ns to 26-32 ns. Open, on
signoff/pending; no attempt simulated yet.
