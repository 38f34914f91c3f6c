# pier-slope

pier-slope is one column of a column-parallel 10-bit single-slope ADC, with digital
correlated multiple sampling (CMS, M = 1, 2, 4, 8 or 16), for the readout of a
low-light CMOS image sensor on IHP SG13G2. The ramp and the column line meet on one
summing node through equal cap_cmim capacitors, so every column decides at the same
operating point whatever its pixel level; a bit-wise-inversion counter subtracts M
reset samples from M signal samples. Analog runs on sg13_hv devices at 3.0-3.6 V,
logic on 1.08-1.32 V, from -20 to 85 C.

This is a first cut: every analog block is hand-written transistors, the logic is
synthesisable SystemVerilog run live in ngspice through d_cosim and Verilator, and
the whole channel converts at the typical corner. Nothing is drawn yet, and the
real-number model, the counter's routed flow and the planted faults are not built
(signoff/pending lists each).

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

Each figure is from the named bench run on the transistor schematics of ip/
(sg13_hv devices, cap_cmim, junction areas, estimated wire loads), by
`signoff sim signoff/pier_slope.toml BENCH --corner C` in this checkout; none comes
from the model (not built) or from an extracted layout (nothing is drawn). Rows
marked "locked" are the specification's; the others are the project's own budgets.
`signoff run` repeats all of them at every corner; its last line is the verdict.

| row | figure | value | limit | run |
|---|---|---|---|---|
| codes_m2 (locked) | channel_m2.code_error_lsb | 0.42 / 0.73 / 0.31 / 0.52 LSB at tt / ss_cold / ss_hot / ff_hot | <= 2 | channel_m2, four corners, schematic, logic live |
| codes_full (locked) | channel_full.code_error_lsb | 0.72 LSB (column steps 2, 330, 660 and 997 mV) | <= 2 | channel_full, tt, schematic, logic live |
| power_analog (locked) | channel_full.analog_power_uw | 79.0 uW (78.0 per column, 0.96 shared / 256) | <= 130 (with the counter) | channel_full, tt, schematic |
| trip_reference | channel_m2.d_lsb | 33.2 / 32.2 / 33.4 / 34.3 LSB | 28-36 | channel_m2, four corners, schematic, logic live |
| ramp_inl (locked) | ramp.inl_mv | 0.086-0.115 mV | <= 0.5 | ramp, four corners, schematic |
| ramp_current (locked) | ramp.current_change_pct | 0.079-0.103 % | <= 0.4 | ramp, four corners, schematic |
| ramp_span_top (locked) | ramp.span_top_v | 2.239 V | <= 2.3 | ramp, four corners, schematic |
| ramp_restart | ramp.reset_residue_lsb | 0.004-0.011 LSB | <= 0.1 | ramp, four corners, schematic |
| ramp_disturbance | ramp.trip_disturbance_lsb | 0.16-0.35 LSB | <= 0.5 | ramp, four corners, schematic (255 replicas tripping mid-span) |
| delay_spread (locked) | cmp_delay.spread_ns | 0.10-0.67 ns | <= 1.5 | cmp_delay, four corners, schematic (the row asks for the extracted layout: not drawn) |
| decision_delay | cmp_delay.delay_ns | 38.0-46.1 ns | <= 60 | cmp_delay, four corners, schematic |
| stage2_tau | cmp_delay.tau_ns | 27.5-36.0 ns | 25-45 | cmp_delay, four corners, schematic |
| pm_preamp (locked) | az_loops.pm_preamp_deg | 90.3-94.6 deg | >= 60 | az_loops, four corners, schematic |
| pm_stage2 (locked) | az_loops.pm_stage2_deg | 96.1-99.4 deg | >= 60 | az_loops, four corners, schematic |
| offset (locked) | offset.offset_mv | \|mean\| + 3 sigma 3.93 mV (30 fixed-seed samples, tt); -2.7 to -4.7 mV with nominal devices at the four corners | \|mean\| + 3 sigma <= 8 | offset: the samples from `signoff run` in a clean clone (.ci/run), the nominal values from `--samples 0` |
| droop | offset.droop_lsb_93us | 0.013-0.023 LSB | <= 0.25 | offset, four corners, schematic |
| noise (locked) | noise.input_uv | 280-343 uV (an estimate from .noise; bench pixel FD 100 fF: 319 uV at tt with 3 fF, notes/pixel-model-fd.md) | <= 400 | noise, four corners, schematic |
| kick_shift | cmp_kick.kick_shift_lsb | 0.019-0.025 LSB | <= 0.2 | cmp_kick, four corners, schematic |
| colsink_margin | colsink.margin_v | 0.314-0.365 V | >= 0.15 | colsink, four corners, schematic |
| colsink_current | colsink.current_change_pct | 0.063-0.533 % | <= 1 | colsink, four corners, schematic |
| ls_down_edge | level_shift.down_edge_ns | 1.135 / 1.365 / 1.408 / 0.950 ns (unmet, on signoff/pending) | <= 1 | level_shift, four corners, schematic |

Datasheets: doc/comparator.md, doc/ramp.md, doc/logic.md; the review table:
doc/design_review.rst; design failures and their fixes: notes/.

## Commands

On a fresh machine of this kind (ngspice 45 with XSPICE, Verilator, Icarus Verilog,
Yosys, the `signoff` command and the IHP SG13G2 kit under $PDK_ROOT), two commands
do all the set-up and work:

- `make demo`: the main job. Set-up, build, then one conversion of the whole channel
  on transistors at the typical corner (bench channel_full, about 20 minutes),
  printing each live column's result, code, expected code and error.
- `make test`: set-up, build, the unit tests (logic self-check and reset test in
  Icarus, the d_cosim demonstration), `signoff run` on each configuration in
  signoff/, and signoff/pending printed. `.ci/run` calls it.

`make crossings` runs each block's shortest bench at the five crossings of the
specification's ranges (benches/crossings.toml, outside CI, about 3 minutes) and
writes doc/crossings.md.

Other targets: `make cosim` (Verilated logic for d_cosim), `make replica` (the
replica groups' netlist), `make rows` (the channel decks' generated shell),
`make synth` (Yosys, generic cells).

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
the co-simulation top), cosim/ (the d_cosim link), benches/ (one deck per bench;
benches/lib/ the pixel model, the row shell and the replica generator), tests/
(logic benches), signoff/, doc/, notes/, scripts/ (set-up, plots).
