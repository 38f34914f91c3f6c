# pier-slope

pier-slope is one column of a column-parallel 10-bit single-slope ADC, with digital
correlated multiple sampling (CMS, M = 1, 2, 4, 8 or 16), for the readout of a
low-light CMOS image sensor on IHP SG13G2. The ramp and the column line meet on one
summing node through equal cap_cmim capacitors, so every column decides at the same
operating point whatever its pixel level; a bit-wise-inversion counter subtracts M
reset samples from M signal samples. Analog runs on sg13_hv devices at 3.0-3.6 V,
logic on 1.08-1.32 V, from -20 to 85 C.

Every analog block is hand-written transistors, the logic is synthesisable
SystemVerilog run live in ngspice through d_cosim and Verilator, and the whole
channel converts at every corner. The comparator core (preamp, stage2 and their
capacitors) is drawn by layout/comparator.py (82.3 x 70.2 um, 5782 um2,
doc/plots/comparator_layout.png), and every bench of it simulates its extracted
netlist, the replica columns of the benches too. The counter goes through the stock
OpenROAD flow (flow/counter_flow.sh) and draws 43.5 uW counting every clock at
120 MHz, so the column stays inside 130 uW. A real-number SystemVerilog model of
the channel (doc/model.md) takes its parameters from the block benches at each
corner, drives the same sequencer and counters, and is compared with the
transistors over the whole swing. The channel's datasheet is not written yet
(signoff/pending lists what is open).

## Block diagram

```
 shared, one per 256 columns                     | per column (x256; benches: live columns + replicas)
 iref (1 uA) -> [bias] -- vbn vbnc vbp vbpc vbt vb2 ---------------+-------------+
 vrst (1.20 V, decoupled) -> [ramp] -- ramp ----+--Cr--+           |             |
                    ^ ramp_rst (3.3 V)          |      A  [preamp] -> [stage2] -> [ls_down] -> [counter] -> res[15:0]
 clk 120 MHz -> {sequencer} -> [ls_up] x3       |  +-Cp+  B  ^ az1      ^ az2       (3.3->1.2 V)   ^ clk clr win inv
    m_log2, n_sig    |  (ramp_rst, az1, az2)    |  |      |  |          | (own load reference from vb2)
                     +-> pix_rst, pix_tx        |  | Cb---+  +-- comparator core: preamp, stage2, Cr, Cp, Cb
                         (to the pixel model)   |  |   (Cb = Cr + Cp)
 pixel model (bench): FD -> SF -> sel -> col ---|--+
                                        col -> [colsink] (vbn, vbnc)
 [ ] transistors, SPICE (ip/)   { } SystemVerilog (rtl/)   pixel model, 2 pF column line, clock: bench
```

## Results

Each figure is from `signoff run signoff/pier_slope.toml` in a clean clone's
.ci/run at dbf448f, whose design files are those of this revision (every corner the row names). The comparator benches
simulate the drawn core's extracted netlist (capacitance only), in the live columns
and in the replica columns, and every other block is the transistor schematic of
ip/ (sg13_hv devices, cap_cmim, junction areas, estimated wire loads). The model
rows come from the real-number model (doc/model.md) with its parameters from those
block benches at the same corner in the same run; the agreement rows set the model
against the channel on transistors. The counter rows are the routed netlist's
(stock OpenROAD flow, OpenSTA on its extracted parasitics). Rows marked "locked" are the specification's,
the others the project's own budgets. The crossings of every block are in
doc/crossings.md (make crossings, outside CI, on the extracted core): every
row holds at every crossing; the closest are stage2_tau at ff_cold_slow_passives
(25.96 ns, min 25) and recovery at ss_hot_narrow_gap (98.87 ns, max 100).

| row | figure | value | limit | run |
|---|---|---|---|---|
| codes_m2 (locked) | channel_m2.code_error_lsb | 0.34-1.05 LSB, worst at ss_cold | <= 2 | channel_m2, four corners, extracted core, replicas too, logic live |
| trip_reference | channel_m2.d_lsb | 32.71 / 30.98 / 32.61 / 34.86 LSB at tt / ss_cold / ss_hot / ff_hot | 28-36 | channel_m2, four corners, extracted core, replicas too |
| codes_full (locked) | channel_full.code_error_lsb | 0.64 LSB at tt | <= 2 | channel_full, tt, extracted core, replicas too |
| power_analog (locked) | channel_full.analog_power_uw | 75.9 uW at tt | <= 130 (with the counter) | channel_full, tt |
| ramp_inl (locked) | ramp.inl_mv | 0.087-0.098 mV | <= 0.5 | ramp, four corners, replicas extracted |
| ramp_current (locked) | ramp.current_change_pct | 0.085-0.091 % | <= 0.4 | ramp, four corners |
| ramp_span_top (locked) | ramp.span_top_v | 2.234-2.245 V, measured at a live comparator's trip | <= 2.3 | ramp, four corners |
| ramp_restart | ramp.reset_residue_lsb | 0.002-0.010 LSB | <= 0.1 | ramp, four corners |
| ramp_disturbance | ramp.trip_disturbance_lsb | 0.26-0.39 LSB, worst at tt | <= 0.5 | ramp, four corners, replicas extracted |
| delay_spread (locked) | cmp_delay.spread_ns | 0.04-0.61 ns, worst at ff_hot | <= 1.5 | cmp_delay, four corners, extracted core |
| decision_delay | cmp_delay.delay_ns | 48.2-58.8 ns, worst at ss_hot | <= 60 | cmp_delay, extracted core, at the ls_down output |
| recovery | cmp_delay.recovery_ns | 73.0-98.9 ns, worst at ss_hot | <= 100 | cmp_delay, extracted core |
| stage2_tau | cmp_delay.tau_ns | 30.7-39.7 ns (25.96 at the crossing ff_cold_slow_passives) | 25-45 | cmp_delay, extracted core, column load |
| alpha | cmp_delay.alpha_ramp | 0.431-0.442, lowest at ff_hot | >= 0.4 | cmp_delay, extracted core |
| pm_preamp (locked) | az_loops.pm_preamp_deg | 87.1-91.5 deg | >= 60 | az_loops, four corners, extracted core |
| pm_stage2 (locked) | az_loops.pm_stage2_deg | 96.7-99.7 deg | >= 60 | az_loops, four corners, extracted core |
| offset (locked) | offset.offset_mv | mean +- 3 sigma of 30 fixed-seed samples within -1.15..0.04 mV at tt | \|mean\| + 3 sigma <= 8 | offset, tt, extracted core |
| offset_ss_cold, offset_ff_hot | offset.offset_mv | -2.43..-1.61 mV at ss_cold, 1.03..2.60 mV at ff_hot (30 samples each) | \|mean\| + 3 sigma <= 8 | offset, extracted core |
| droop | offset.droop_lsb_93us | -0.011 to 0.002 LSB (signed) | <= 0.25 | offset, four corners, extracted core |
| noise (locked) | noise.input_uv | 275-342 uV, worst at ff_hot (an estimate from .noise); the ramp generator adds 24 uV at dark, 286 at mid-scale and 531 at full scale at tt (estimates, from 10 Hz, an earlier run) | <= 400 | noise, four corners, extracted core |
| kick_shift | cmp_kick.kick_shift_lsb | 0.094-0.149 LSB, worst at ff_hot | <= 0.2 | cmp_kick, four corners, extracted core, replicas too |
| colsink_margin | colsink.margin_v | 0.31-0.37 V | >= 0.15 | colsink, four corners, schematic |
| colsink_current | colsink.current_change_pct | 0.06-0.53 % | <= 1 | colsink, four corners, schematic |
| ls_down_edge | level_shift.down_edge_ns | 0.12-0.26 ns | <= 1 | level_shift, four corners, schematic |
| route_violations (locked) | counter_flow.route_violations | 0 | 0 | counter_flow, stock flow, ihp-sg13g2 |
| setup_slow, setup_fast (locked) | counter_flow.setup_slack_slow_ns, _fast_ns | 4.22, 4.82 ns | >= 0 | counter_flow, routed netlist and its parasitics, slow and fast Liberty, 5% derate |
| hold_slow, hold_fast (locked) | counter_flow.hold_slack_slow_ns, _fast_ns | 0.14, 0.08 ns | >= 0 | counter_flow, as above |
| power_counter (locked) | counter_flow.power_uw | 43.45 uW counting every clock (37.68 and 42.06 uW averaged over M = 1 and M = 16 rows with full windows) | <= 130 | counter_flow, typical Liberty, activity of the routed netlist (453 of 453 pins) |
| column_power_uw (locked goal) | power_analog + power_counter | 119.4 uW | <= 130 | channel_full and counter_flow, tt |
| routed_logic | counter_flow.routed_logic_failures | 0 (129 checks) | 0 | counter_flow, the logic's self-check on the routed counter, Icarus |
| model_dnl (locked) | model.dnl_lsb | 0.0617-0.0620 LSB | <= 0.5 | model, four corners: code density of 16 levels per LSB over the 1.0 V swing, M = 1, full windows, noise off (model) |
| model_inl (locked) | model.inl_lsb | 0.27 / 0.29 / 0.26 / 0.20 LSB at tt / ss_cold / ss_hot / ff_hot, endpoint line | <= 1 | model, four corners, as above (model) |
| model_noise_ratio (locked) | model.noise_ratio_m4 | 0.521-0.529 (each within 0.015, two standard errors), worst at tt; read noise 0.50-0.55 LSB at M = 1 and 0.26-0.29 LSB at M = 4, rms over 256 dark levels spread evenly across one count | <= 0.6 | model, four corners, 24 seeded rows at each M (model) |
| model_dr (locked stretch) | model.dr_m4_db | 71.81 / 72.85 / 72.04 / 70.81 dB at tt / ss_cold / ss_hot / ff_hot: missed at tt and ff_hot, a stretch row that fails nothing | >= 72 | model, four corners (model) |
| agreement (locked) | agreement.code_diff_lsb | 1 / 1 / 0 / 1 LSB at tt / ss_cold / ss_hot / ff_hot | <= 1 | agreement, four corners: channel_full's four live columns over the 1.0 V swing, M = 1, full windows (model and transistors, extracted core, logic live) |
| agreement_fraction | agreement.fraction_diff_lsb | 0.082 / 0.160 / 0.120 / 0.091 LSB (signal less reset crossing, in counts); a tighter ngspice tolerance (reltol 1e-5, channel_m2 at tt, make tolerance-check) moved the transistors' signal crossings by up to 0.13 count | <= 0.5 | agreement, as above |
| logic_failures (locked) | logic_bench.failures | 0 (320 checks) | 0 | logic_bench, the model's comparator edges with one stated parameter set, Icarus |
| logic_modes (locked) | logic_bench.modes_checked | 5 (M = 1, 2, 4, 8, 16) | >= 5 | logic_bench, as above |
| reset_unknown (locked) | logic_reset.unknown_bits | 0 | 0 | logic_reset, Icarus |

The channel benches convert rows with four live columns and the other 252 as
eight replica groups, the logic live through d_cosim. A live column's expected
code is its column line's step (the mean over the first reset window less the
mean over the first signal window) over the ramp's volts per count measured in
the same run, and code_error_lsb is the largest difference of res / M from it.
d_lsb is the mean over the live columns of the clocks from the first reset
window's opening to the ls_down output edge. analog_power_uw is a live column's
share of the analog supplies from start to done plus the shared blocks' (bias,
ramp and ls_up drivers) over 256. A run in which the logic did not open 2M windows
prints code_error_lsb as 9999.

A clean clone's .ci/run at dbf448f (44 minutes on 8 cores, exit 0) ended with
SIGNOFF PASS for the comparator (DRC, LVS, delay_spread on the extracted core at
four corners, the planted layout fault caught) and SIGNOFF PASS for pier_slope (40
of 40 spec items, the column power goal, and 3 of 3 planted faults caught:
fault_circuit by colsink_current, fault_circuit_model by model_inl at 3.56-3.94 LSB,
fault_logic by logic_failures at 16). The stretch row model_dr is printed as missed
at tt and ff_hot and fails nothing. signoff/pending, printed at the end of the run,
still lists the parts not built yet (the M=16 record, the channel's datasheet, the
remaining known-answer tests and the review's finds); it holds no row that fails.

The benches' times in that run (wall time of each run folder, one ngspice thread a
run, the runs sharing 8 cores; from the folders' file times, so a bench under 20 s
is given as such):

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| agreement | 1259 s | 1615 s | 1242 s | 1287 s |
| channel_full | 1169 s | | | |
| channel_m2 | 637 s | 906 s | 642 s | 730 s |
| model | 191 s | 233 s | 189 s | 192 s |
| cmp_delay | 89 s | 127 s | 94 s | 89 s |
| cmp_kick | 83 s | 99 s | 75 s | 77 s |
| ramp | 36 s | 36 s | 37 s | 35 s |
| counter_flow | 81 s (no corner) | | | |
| offset (30 samples each at tt, ss_cold, ff_hot) | 5-9 s a sample | | | |
| level_shift, noise, az_loops, colsink, logic_bench, logic_reset | under 20 s | | | |

The faults' reruns took 422 s (fault_circuit_model: the model bench at four
corners), 4 s (fault_logic) and 2 s (fault_circuit: the colsink bench at four corners);
the spec check took 1999 s of the run and the comparator's sign-off 134 s.

The drawn core is judged alone by `signoff run signoff/comparator.toml`: DRC clean,
LVS match (28 devices, 9 ports) and delay_spread at the four corners on its
extracted netlist.

Datasheets: doc/comparator.md, doc/ramp.md, doc/logic.md, and the model's reference doc/model.md; the review table:
doc/design_review.rst; design failures and their fixes: notes/.

## Bias lines and small blocks

The comparator core, the ramp and the logic have datasheets of their own. The
other blocks of ip/ are described here.

The bias block (one per 256 columns) mirrors the 1 uA reference current, which
the system pushes into iref, into every bias line. It has no self-biased loop,
so it has no start-up state. Each line biases a unit device at 1 uA, and every
block is sized against these units:

| line | unit device | used by |
|---|---|---|
| vbn | gate of an NMOS unit, sg13_hv_nmos W=2u L=2u | column sinks |
| vbnc | cascode gate for NMOS units, bottom unit at a Vds of about 0.25 V | column sinks |
| vbp | gate of a PMOS unit, sg13_hv_pmos W=4u L=2u | ramp source |
| vbpc | cascode gate for PMOS units, bottom unit at a Vsd of about 0.3 V | ramp cascode |
| vbt | PMOS unit, a line of its own | the 256 preamp tails |
| vb2 | NMOS unit, a line of its own | the 256 stage2 load references |

The column lines vbn, vbt and vb2 each have their own diode, so that the
columns' edges on one line do not reach the ramp's source or another line. The
lines to the columns (vbn, vbnc, vbt, vb2) run across all 256 (about 5 mm of
Metal2), and each is modelled as 0.5 pF at the bias end.

| block | ports, in order | function |
|---|---|---|
| bias | `iref vbn vbnc vbp vbpc vbt vb2 vdd vss` | the bias lines above |
| colsink | `col vbn vbnc vss` | cascoded NMOS sink, one per column, that biases the pixel's source follower with 5 uA |
| ls_up | `in out vdd vddl vss` | 1.2 V to 3.3 V level shifter, non-inverting, one per control line (ramp_rst, az1, az2), that drives 256 switch gates and the line (about 1 pF); no static current once switched |
| ls_down | `in az2 out vdd vddl vss` | comparator output (0 to vdd) to the counter's first cell input (0 to vddl); out reads high while az2 is high |

The column sink's output resistance (gm ro^2 of its cascode) is far above the
20 Mohm that keeps the source follower's current within 1% over the 1.0 V swing.
Its compliance is about 0.35 V, so the lowest column level (about 0.6 V) keeps at
least 0.15 V of margin at ss_cold.

Two levels above the leaves are included by the decks. Neither is listed as a
sign-off cell, so the leaves' own views are the ones simulated.

| level | ports, in order | contents |
|---|---|---|
| column | `col ramp out az1 az2 vbn vbnc vbt vb2 vdd vddl vss` | colsink, the comparator core and ls_down; out (0 to vddl) goes to the counter, az1 and az2 (0 to vdd) come from the shared ls_up drivers |
| channel | `iref vrst ramp rst_l az1_l az2_l ramp_rst az1 az2 vbn vbnc vbt vb2 rcol1 .. rcol8 vdd vdd_rep vddl vss`, parameter nlive = 4 | bias, ramp, the three ls_up drivers and the 256 - nlive other columns as eight replica groups; rst_l, az1_l and az2_l are the sequencer's outputs at vddl levels, and ramp_rst, az1 and az2 go to every column at vdd levels. A deck adds its live columns and every pixel model |

Every MOS gives its junction areas and perimeters by the kit's own split of
the source and drain strips between fingers (note "Junction areas of the MOS
devices").

## Commands

On a fresh machine of this kind (ngspice 45 with XSPICE, Verilator, Icarus Verilog,
Yosys, OpenROAD with the stock flow under $FLOW_HOME, the `signoff` command and the
IHP SG13G2 kit under $PDK_ROOT), two commands do all the set-up and work:

- `make demo`: the main job. Set-up, build, then one conversion of the whole channel
  on transistors at the typical corner (bench channel_full, about 20 minutes),
  printing each live column's result, code, expected code and error.
- `make test`: set-up, build, the unit tests (logic self-check in Icarus and
  Verilator, reset test in Icarus, the d_cosim demonstration, known-answer cases of
  the benches' measurements and of the counter flow's report reading), `signoff
  run` on each configuration in signoff/, and signoff/pending printed. `.ci/run`
  calls it.

`make crossings` runs each block's shortest bench at the five crossings of the
specification's ranges (benches/crossings.toml, outside CI, about 11 minutes) and
writes doc/crossings.md.

Other targets: `make model` (the Verilated channel model and its bench top, which
the model and agreement benches run), `make logic_bench` (the logic's self-check on
the model's comparator edges), `make tolerance-check` (channel_m2 at tt at the
sign-off's reltol 1e-4 and at 1e-5, two runs at once, about 20 minutes, their
crossings compared; recorded in notes/, outside CI), `make cosim` (Verilated logic for d_cosim), `make replica` (the
replica groups' netlist, built from `signoff extract` of the drawn core), `make rows` (the channel decks' generated shell),
`make synth` (Yosys, generic cells), `make counter_flow` (the counter through the
stock flow, its slack and power, in build/counter_flow/, about 2 minutes).

## Sign-off

The project needs the machine's `signoff` command: it runs the benches at every
corner and holds each figure to the locked limits (signoff/pier_slope.limits.toml,
an exact copy of the specification's) and to the project's own rows
(signoff/pier_slope.toml). Only a last line of SIGNOFF PASS is signed off. Until
then `signoff run` ends SIGNOFF OPEN, and signoff/pending lists every unmet figure
with its reason and every part not built yet.

## Layout of the repository

ip/ (one block a file: bias, colsink, ramp, preamp, stage2, comparator, ls_down,
ls_up; levels above them: column, channel), rtl/ (counter, sequencer, clock gate,
the co-simulation top), model/ (the channel model, its bench top, the model and
agreement benches' scripts and their figures' arithmetic), flow/ (the counter's stock-flow configuration, constraints,
timing and power scripts), cosim/ (the d_cosim link), benches/ (one deck per bench;
benches/lib/ the pixel model, the row shell and the replica generator), tests/
(logic benches), signoff/, doc/, notes/, scripts/ (set-up, plots).
