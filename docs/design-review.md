# pier-slope: the project's review table

Each finding of the plan's review (R1-R11) and of the second review of the plan
(R12, R13), with the test or run that shows where it stands, or the row of
signoff/pending that says it is open. Figures are from the transistor schematics
(ip/, sg13_hv devices and cap_cmim, estimated wire loads), each from the named
bench through `signoff sim signoff/pier_slope.toml BENCH --corner C`; nothing here
comes from the model (not built) or from an extracted layout (nothing is drawn).

| id | finding, in short | where it stands | shown by |
|---|---|---|---|
| R1 | Column trips and loads disturb the shared ramp | Fixed in two steps. The trip itself moves under 0.001 fC per column (cmp_load, tt), but in the first cut each column's load on the ramp was 4.4 fF higher while its summing node sat far below its trip (the pair's A side in triode under its cascode): 3.75 LSB at tt. (1) The ramp has three times the charge per volt (537 pF, 65 uA); (2) the preamp's input drains sit on NMOS diodes, no cascodes, so the summing node's device stays saturated: the load now moves by 1.6 fF | ramp bench, one live column and 255 replicas tripping mid-span: trip_disturbance_lsb 0.345 / 0.337 / 0.229 / 0.157 at tt / ss_cold / ss_hot / ff_hot (row ramp_disturbance, max 0.5); notes/ramp-column-load.md, notes/preamp-a-triode.md |
| R2 | Column power over 130 uW with a synchronous counter | Synchronous low nibble with ICG-gated upper 12 bits in rtl/counter.sv (docs/logic.md); the routed power is not measured yet | channel_full analog_power_uw 79.0 uW at tt (the plan counted 45: the preamp's diode loads and mirrors and the stage2 reference add about 30), which leaves 51 uW for the counter; power_counter and column_power_uw: pending (counter_flow) |
| R3 | Off by one; no per-row start | clr presets all ones; res = sum(Ds) - sum(Dr) exactly | tests/tb_logic.sv (`make unit`): back-to-back rows without reset, 129 checks, 0 failures; the logic_bench row itself needs the model's edges: pending |
| R4 | n_sig = 1280 too short for a slope 20% low | n_sig = 1344 by default in rtl/sequencer.sv | the model sweep that reaches code 1023 at each corner: pending (model) |
| R5 | Comparator not recovered when samples 2..M start | ramp_rst high 32 clocks; the crossed latch arms only after cmp is seen low in the window | cmp_delay recovery_ns 44.9-59.2 over the corners (row recovery, max 100); channel_m2 at M = 2 (codes_m2) |
| R6 | Longest hold (M = 16) unmeasured | A-B droop budget 0.25 LSB over 93 us | offset bench droop_lsb_93us 0.015 / 0.016 / 0.013 / 0.023 at tt / ss_cold / ss_hot / ff_hot (row droop); the M = 16 ff_hot record on transistors: pending |
| R7 | m_log2 5-7 overflows res | m_log2 clamped to 4 | tests/tb_logic.sv: a row with m_log2 = 6 runs as M = 16 |
| R8 | Band limit, delay and d collide | tau 25-45 ns, delay <= 60 ns, alpha >= 0.4 | cmp_delay over the corners: tau_ns 27.5-36.0, delay_ns 38.0-46.1, alpha 0.477-0.482, spread_ns 0.10-0.67 with the dark crossing at -3 sigma (rows stage2_tau, decision_delay, alpha, delay_spread) |
| R9 | d lands short while az1 holds A | az2 released 5 clocks after az1 (AZ2 = 29): with AZ1 + 8 the measured d was 35.1 at tt and 37.1 at ss_hot | channel_m2 d_lsb (row trip_reference, 28-36): see the results table in README.md |
| R10 | 1/f share sets the M = 4 noise ratio | input pair W=6u L=0.5u (3 um2 of gate, chosen against the ramp-side load swing, notes/preamp-a-triode.md) | noise bench flicker_share 0.147 / 0.154 / 0.158 / 0.138 at tt / ss_cold / ss_hot / ff_hot (plan: at most 0.2); model_noise_ratio: pending (model) |
| R11 | 128-count benches convert only small steps | codes_m2 uses FD steps of 0 to 45 mV (column steps 3.3 to 44.1 mV over the corners) | channel_m2 prints each column's step (step_mv) |
| R12 | Columns disturb each other through the shared vb2 line (second review, case 1) | Fixed: each stage2 mirrors its load from a local diode fed by an NMOS unit on vb2 (now an NMOS line); the antiphase replica load is removed. Before the fix a column tripping 8 counts after the other 255 moved by -3.98 LSB (vb2 dipped 35.5 mV) | cmp_kick kick_shift_lsb 0.023 / 0.019 / 0.022 / 0.025 at tt / ss_cold / ss_hot / ff_hot (row kick_shift, max 0.2); the channel decks' replicas carry whole comparators, second stages included, on the real lines; notes/vb2-kick.md |
| R13 | Ramp reset after a full-height ramp unchecked at slow corners; vrst impedance open (second review, case 2) | vrst is specified in ip/ramp.sp (<= 100 ohm at DC, >= 10 uF with <= 0.1 ohm ESR at the pad, <= 2 ohm and 3 nH to the switch) and the ramp bench and the channel decks use those worst values | ramp bench reset_residue_lsb over starts after 64-count and full n_sig ramps, every corner (row ramp_restart, max 0.1): 0.0037-0.0113 over the corners; passing the residue to the model: pending (model) |
