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
capacitors) is drawn by layout/comparator.py (82.3 x 71.8 um, 5905 um2,
doc/plots/comparator_layout.png), and every bench of it simulates its extracted
netlist, the replica columns of the benches too. The counter goes through the stock
OpenROAD flow (flow/counter_flow.sh) and draws 50.3 uW on plain flip-flops
counting every clock at 120 MHz, so the column stays inside 130 uW: 128.7 uW at tt
for the column that draws the most, a pixel beyond full scale (channel_full and
counter_flow, CI run at 87c9941). A real-number SystemVerilog model of
the channel (doc/model.md) takes its parameters from the block benches at each
corner, drives the same sequencer and counters, and is compared with the
transistors over the whole swing. The channel's datasheet is
doc/datasheet.md.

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

The channel's datasheet, doc/datasheet.md, states every figure with its limit, its
margin at the worst corner, its run and its source. The tables below follow it.
Each figure is from `signoff run signoff/pier_slope.toml` in the clean-clone CI run
at 87c9941. The comparator benches simulate the drawn core's extracted netlist
(capacitance only), in the live columns and in the replica columns, and every
other analog block is the transistor schematic of ip/ (sg13_hv devices, cap_cmim,
the kit's junction areas, estimated wire loads). The model rows come from the
real-number model (doc/model.md) with its parameters from those block benches at
the same corner in the same run. The counter rows are the routed netlist's (stock
OpenROAD flow, OpenSTA on its extracted parasitics). The crossings of every block
are in doc/crossings.md (make crossings, outside CI, on the extracted core).

| row | figure, tt / ss_cold / ss_hot / ff_hot | limit | margin at the worst corner | bench | source |
|---|---|---|---|---|---|
| ramp_inl | 0.101 / 0.101 / 0.089 / 0.099 mV | <= 0.5 mV | 0.399 mV | ramp | schematic |
| ramp_current | 0.073 / 0.072 / 0.075 / 0.073 % | <= 0.4 % | 0.325 % | ramp | schematic |
| ramp_span_top | 2.263 / 2.256 / 2.258 / 2.272 V | <= 2.3 V | 0.028 V | ramp | schematic |
| delay_spread | 0.04 / 0.06 / 0.06 / 0.45 ns | <= 1.5 ns | 1.05 ns | cmp_delay | extracted layout |
| offset (\|mean\| + 3 sigma, 30 fixed seeds) | mean +- 3 sigma -1.29 to 0.04 mV at tt, -2.54 to -1.56 mV at ss_cold, 0.79 to 2.59 mV at ff_hot | <= 8 mV | 5.41 mV | offset | extracted layout |
| noise (estimate from .noise, column and comparator, M = 1) | 324.4 / 293.7 / 353.3 / 366.0 uV | <= 400 uV | 34.0 uV | noise | extracted layout and schematic |
| pm_preamp | 90.9 / 92.4 / 92.5 / 89.0 deg | >= 60 deg | 29.0 deg | az_loops | extracted layout |
| pm_stage2 | 95.0 / 94.7 / 96.8 / 95.0 deg | >= 60 deg | 34.7 deg | az_loops | extracted layout |
| codes_m2 (M = 2, 96-count reset and 128-count signal windows) | 0.66 / 0.58 / 0.79 / 0.48 LSB | <= 2 LSB | 1.21 LSB | channel_m2 | extracted layout and schematic, logic live |
| codes_full (M = 1, full swing) | 0.80 LSB at tt | <= 2 LSB | 1.20 LSB | channel_full | extracted layout and schematic, logic live |
| model_dnl (from transition levels) | 0.0032 / 0.0032 / 0.0028 / 0.0016 LSB | <= 0.5 LSB | 0.497 LSB | model | model |
| model_inl (from transition levels) | 0.170 / 0.211 / 0.195 / 0.118 LSB | <= 1 LSB | 0.790 LSB | model | model |
| model_noise_ratio (M = 4 against M = 1) | 0.515 / 0.528 / 0.515 / 0.520 | <= 0.6 | 0.072 | model | model |
| model_dr (stretch, M = 4) | 71.68 / 72.45 / 71.77 / 70.65 dB | >= 72 dB | -1.35 dB | model | model |
| agreement (codes, model against transistors) | 0 / 1 / 0 / 0 LSB | <= 1 LSB | 0 LSB | agreement | model, extracted layout and schematic |
| power_analog | 78.5 uW at tt | <= 130 uW with the counter | | channel_full | extracted layout and schematic |
| power_counter | 50.27 uW | <= 130 uW with the analog | | counter_flow | routed netlist, typical Liberty |
| column power (goal) | 128.7 uW | <= 130 uW | 1.3 uW | channel_full, counter_flow | as above |
| route_violations | 0 | 0 | | counter_flow | routed netlist |
| setup slack, slow / fast Liberty | 3.72 / 4.57 ns | >= 0 (5 % derate) | 3.72 ns | counter_flow | routed netlist |
| hold slack, slow / fast Liberty | 0.04 / 0.06 ns | >= 0 (5 % derate) | 0.04 ns | counter_flow | routed netlist |
| logic_failures, logic_modes | 0 failures, 5 modes | 0, >= 5 | | logic_bench | RTL on the model's edges |
| reset_unknown | 0 | 0 | | logic_reset | RTL |

The specification's codes_m2 row names 64-count reset ramps. The channel's reset
windows are 96 counts, so that the trip reference d clears a dark pixel with the
whole offset and a reset crossing with the whole offset the other way still lands
inside its window (datasheet section "Dark pixel and the trip reference"); the
row's limit is unchanged.

The project's own rows, the budgets of the plan and the cases of its reviews:

| row | figure, tt / ss_cold / ss_hot / ff_hot | limit | bench | source |
|---|---|---|---|---|
| trip_reference (d) | 57.98 / 56.29 / 57.85 / 60.06 counts | 54-62 | channel_m2 | extracted layout and schematic |
| dark_pixel (a dark pixel raised by 8 mV, unquantized) | 0.006 / 0.006 / 0.009 / 0.005 LSB; its crossing 32.4 / 28.9 / 31.1 / 37.1 counts into the window | <= 0.5 LSB | channel_m2 | extracted layout and schematic |
| decision_delay | 50.7 / 46.8 / 57.0 / 55.8 ns | <= 60 ns | cmp_delay | extracted layout |
| recovery | 69.6 / 64.3 / 87.7 / 77.3 ns | <= 100 ns | cmp_delay | extracted layout |
| stage2_tau | 33.5 / 31.7 / 40.7 / 34.6 ns | 25-45 ns | cmp_delay | extracted layout |
| alpha | 0.437 / 0.442 / 0.442 / 0.431 | >= 0.4 | cmp_delay | extracted layout |
| droop (A - B over 93 us, M = 16 hold) | 0.0041 / 0.0010 / 0.0061 / 0.0102 LSB | within 0.25 LSB | offset | extracted layout |
| kick_shift | 0.034 / 0.028 / 0.027 / 0.039 LSB | <= 0.2 LSB | cmp_kick | extracted layout |
| ramp_restart | 0.0057 / 0.0017 / 0.0029 / 0.0110 LSB | <= 0.1 LSB | ramp | schematic |
| ramp_disturbance | 0.355 / 0.336 / 0.267 / 0.222 LSB | <= 0.5 LSB | ramp | schematic, extracted replicas |
| ramp_drift (slope change over an M = 16 row, at full scale) | 0.0077 / 0.0050 / 0.0005 / 0.0108 LSB | <= 0.25 LSB | ramp_drift | schematic, extracted live and replica columns |
| colsink_margin | 0.36 / 0.36 / 0.31 / 0.36 V | >= 0.15 V | colsink | schematic |
| colsink_current | 0.17 / 0.08 / 0.07 / 0.54 % | <= 1 % | colsink | schematic |
| ls_down_edge | 0.15 / 0.26 / 0.23 / 0.12 ns | <= 1 ns | level_shift | schematic |
| agreement_fraction (crossings, unquantized) | 0.053 / 0.145 / 0.139 / 0.106 LSB | <= 0.5 LSB | agreement | model, extracted layout and schematic |
| transition_resolution (bisection bracket of model_dnl and model_inl) | 0.000488 LSB at every corner | <= 0.001 LSB | model | model |
| routed_logic | 0 failures | 0 | counter_flow | routed netlist, zero delay |
| timed_logic_slow, timed_logic_fast | 0 failures of 128 results, each | 0 | counter_flow | routed netlist with SDF at the slow (maxima) and fast (minima) Liberty |
| max_transition, max_capacitance, max_fanout, slow and fast Liberty | 0 each | 0 | counter_flow | routed netlist |

A clean clone's .ci/run at 87c9941 (empty HOME, 8 cores) ran 3608 s and ended
with exit 0: SIGNOFF PASS for the comparator (DRC, LVS, delay_spread on the
extracted core at four corners, the planted layout fault caught) and SIGNOFF PASS
for pier_slope, 51 of 51 spec items, the column power goal at 128.7 uW, 3 of 3
planted faults caught: fault_circuit by colsink_current at 2.40-3.83 %,
fault_circuit_model by model_inl at 2.24-2.65 LSB, fault_logic by logic_failures at
16. The stretch row model_dr is printed as missed at tt, ss_hot and ff_hot and
fails nothing; signoff/pending is empty. The commits after it change README,
doc/ and notes/ only.

The benches' times in that run (from each run folder's first and last file, one
ngspice thread a run, the runs sharing 8 cores; the model and agreement benches
run their block benches three at a time):

| bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| agreement | 860 s | 1413 s | 825 s | 791 s |
| ramp_drift | 1198 s | 1304 s | 1140 s | 1138 s |
| channel_full | 668 s | | | |
| channel_m2 | 430 s | 702 s | 385 s | 429 s |
| model | 266 s | 658 s | 341 s | 346 s |
| cmp_delay | 173 s | 499 s | 169 s | 167 s |
| cmp_kick | 148 s | 194 s | 137 s | 121 s |
| ramp | 39 s | 44 s | 39 s | 52 s |
| counter_flow | 158 s (no corner) | | | |
| level_shift | 15 s | 15 s | 14 s | 15 s |
| offset (30 samples each at tt, ss_cold, ff_hot) | 5-7 s a sample | | | |
| noise, az_loops, colsink, logic_bench, logic_reset | 6 s or less | | | |

The spec check took 2279 s of the run (ramp_drift at ss_cold ended last), the
faults' reruns 700 s, and the comparator's sign-off about 8 minutes. The channel
decks' clock is a digital source since 4f27cde; with the analog clock before it,
the CI run at 6dd6b95 took 2011 s for channel_full and ran past the agreement
bench's 60 minutes at ss_cold (notes "Channel decks: the clock as a digital
source" and "Bench time-outs: agreement at ss_cold past 60 minutes").

Datasheets: doc/datasheet.md (the channel), doc/comparator.md, doc/ramp.md,
doc/logic.md, and the model's reference doc/model.md; the review table:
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
| vbnc | cascode gate for NMOS units, bottom unit at a Vds of about 0.25 V; driven by 16 units (16 uA) | column sinks |
| vbp | gate of a PMOS unit, sg13_hv_pmos W=4u L=2u | ramp source |
| vbpc | cascode gate for PMOS units, bottom unit at a Vsd of about 0.3 V | ramp cascode |
| vbt | PMOS unit, a line of its own | the 256 preamp tails |
| vb2 | NMOS unit, a line of its own | the 256 stage2 load references |

The column lines vbn, vbt and vb2 each have their own diode, so that the
columns' edges on one line do not reach the ramp's source or another line. The
lines to the columns (vbn, vbnc, vbt, vb2) run across all 256 (about 5 mm of
Metal2), and each is modelled as 0.5 pF at the bias end. vbnc runs 16 times the
unit current, because the pixel transfer steps every column line at once and the
256 cascodes' gate-drain capacitance kicks that line: at 1 uA it was still
recovering in the signal windows and moved the column lines by up to 0.34 mV (note
"Agreement at ss_hot: the vbnc line's slow recovery from the pixel transfer").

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
  on transistors at the typical corner (bench channel_full, about 7 minutes),
  printing each live column's result, code, expected code and error.
- `make test`: set-up, build, the unit tests (logic self-check in Icarus and
  Verilator, reset test in Icarus, the d_cosim demonstration, known-answer cases of
  the benches' measurements and of the counter flow's report reading), `signoff
  run` on each configuration in signoff/, and signoff/pending printed. `.ci/run`
  calls it.

`make crossings` runs each block's shortest bench at the five crossings of the
specification's ranges (benches/crossings.toml, outside CI, about 25 minutes) and
writes doc/crossings.md.

Other targets: `make model` (the Verilated channel model and its bench top, which
the model and agreement benches run), `make logic_bench` (the logic's self-check on
the model's comparator edges), `make tolerance-check` (channel_m2 at tt at the
sign-off's reltol 1e-4 and at 1e-5, two runs at once, their
crossings compared; recorded in notes/, outside CI), `make cosim` (Verilated logic for d_cosim), `make replica` (the
replica groups' netlist, built from `signoff extract` of the drawn core), `make rows` (the channel decks' generated shell),
`make synth` (Yosys, generic cells), `make counter_flow` (the counter through the
stock flow, its slack and power, in build/counter_flow/, about 2 minutes),
`make m16-ff-hot` (one M = 16 row with full windows on transistors at ff_hot, one
thread, then the model at the levels it measured; recorded in notes/, outside CI),
`make model-plots` (the model bench at tt and the read noise at every M, and the
datasheet's model plots) and `make plots SPEC=...` (the ramp's, the comparator's and
the layout's plots from the run folders of a whole `signoff run`).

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
