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

Attempts on the drawn core. Scratch copies of the cmp_delay deck with the extracted
netlist edited (not committed), az1 / az2 at 21 / 26 or 22 / 27 clocks:

1. XM2N L 0.8 -> 0.95 um: tau_ns 41.4 at ss_hot, but decision delay 60.66 ns and
   recovery 106.97 ns there (limits 60 and 100). Failed: a larger resistance slows
   the decision as much as more capacitance does.
2. Preamp gain 13.8 -> about 10 (XM6 0.7u, XM4 3.3u) to make room: tau_pre fell from
   32.4 to 24.2 ns at ss_hot but recovery rose to 104.41 ns and the delay fell only
   1.9 ns. Failed: the smaller overdrive at the preamp output cancels the faster pole.
3. The extraction's g-to-out coupling (0.25 fF, multiplied by stage2's gain onto the
   preamp output) set to zero, with XM2N at L=0.9u: tau_ns 26.60 at
   ff_cold_slow_passives (the deck's .ac part alone), and at ss_hot 40.7 ns, delay 58.00 ns, recovery 98.5 ns.
   This showed the Miller coupling is the lever. A labelled extraction of the layout
   put 0.13 fF of it at XM2N's gate stub beside its drain and 0.06 fF at the az2
   switch; moving g's track below out's made it 0.31 fF.

Fix, on the layout and the schematic: XM2N's gate contacted beyond its source (g to
out 0.18 fF), pout's lead narrowed from 1 um to 0.3 um of Metal4 (1.6 fF less on the
preamp output), XM2N at L=0.9u. `signoff sim` of cmp_delay on the extracted core:
tau_ns 25.96 at ff_cold_slow_passives and 32.1 / 30.7 / 39.7 / 33.0 at tt / ss_cold /
ss_hot / ff_hot; decision delay 58.76 ns and recovery 98.88 ns at ss_hot, 58.66 and
98.87 at ss_hot_narrow_gap. Before the narrower lead the same change read recovery
100.18 ns at ss_hot.
