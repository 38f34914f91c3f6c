Design review
=============

The plan was reviewed before any circuit existed (R1-R11), again after the first
channel ran (R12, R13), and the first landing was reviewed with its netlists,
benches and waveforms (L1-L9). D1-D4 were found on the drawn comparator core, and
C1-C11 at the review of the drawn core, for the tolerances, the counter, the model
and its agreement; C3b was found while building the agreement. E1-E4 were found
while writing the known-answer tests of the benches' measurements and in a text
pass of ip/. P1-P14 were found at the review of the built specification; P6-P12
belong to the work beyond it and are listed as open. Each finding is listed with its severity, the fix
or the reason for none, and the run or test that covers it. Figures come from the
transistor schematics of ip/ through ``signoff sim signoff/pier_slope.toml BENCH
--corner C`` unless a row names the extracted layout. The four corners are given
in the order tt / ss_cold / ss_hot / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - id
     - failing case
     - severity
     - fix or reason
     - shown by
   * - R1
     - Column trips and loads disturb the shared ramp
     - high
     - Fixed in two steps. The trip itself moves under 0.001 fC per column (cmp_load, tt), but in the first cut each column's load on the ramp was 4.4 fF higher while its summing node sat far below its trip (the pair's A side in triode under its cascode): 3.75 LSB at tt. (1) The ramp has three times the charge per volt (537 pF, 65 uA); (2) the preamp's input drains sit on NMOS diodes, no cascodes, so the summing node's device stays saturated: the load now moves by 1.6 fF
     - ramp bench, one live column and 255 replicas tripping mid-span: trip_disturbance_lsb 0.345 / 0.337 / 0.229 / 0.157 at tt / ss_cold / ss_hot / ff_hot (row ramp_disturbance, max 0.5); note "Ramp: the columns' load changes with the image", note "Preamp: the summing-node device in triode far below its trip"
   * - R2
     - Column power over 130 uW with a synchronous counter
     - high
     - The counter's form follows C11: the synchronous low nibble of the first landing drew 161 uW routed
     - counter_flow power_uw 50.27 uW counting every clock on plain flip-flops (43.45 uW on the scan flop before P1); with channel_full analog_power_uw the column is inside 130 uW (goal column_power_uw, README results table); the plan's 45 uW counter budget is missed
   * - R3
     - Off by one; no per-row start
     - high
     - clr presets all ones; res = sum(Ds) - sum(Dr) exactly
     - tests/tb_logic.sv (`make unit`): back-to-back rows without reset, 129 checks, 0 failures; the logic_bench row itself needs the model's edges: pending
   * - R4
     - n_sig = 1280 too short for a slope 20% low
     - high
     - n_sig = 1344 by default in rtl/sequencer.sv
     - the model sweep that reaches code 1023 at each corner: pending (model)
   * - R5
     - Comparator not recovered when samples 2..M start
     - high
     - ramp_rst high 32 clocks; the crossed latch arms only after cmp is seen low in the window
     - cmp_delay recovery_ns 44.9-59.2 over the corners (row recovery, max 100); channel_m2 at M = 2 (codes_m2)
   * - R6
     - Longest hold (M = 16) unmeasured
     - medium
     - A-B droop budget 0.25 LSB over 93 us
     - offset bench droop_lsb_93us -0.0031 / -0.0061 / 0.0020 / 0.0010 LSB (row droop, CI run at ab68104); the M = 16 ff_hot record on transistors, make m16-ff-hot at 842986c: A - B droop about 0.03 LSB between the sums' centres (95 us apart), codes within 0.875 LSB of the model's at M = 16 (note "M = 16 record at ff_hot")
   * - R7
     - m_log2 5-7 overflows res
     - medium
     - m_log2 clamped to 4
     - tests/tb_logic.sv: a row with m_log2 = 6 runs as M = 16
   * - R8
     - Band limit, delay and d collide
     - high
     - tau 25-45 ns, delay <= 60 ns, alpha >= 0.4
     - cmp_delay on the column's load (see L1): tau_ns 34.3 / 32.6 / 42.3 / 35.2, delay_ns 44.9 / 41.7 / 50.1 / 48.7, alpha 0.477-0.482, spread_ns 0.10 / 0.05 / 0.04 / 0.59 with the dark crossing at -3 sigma (rows stage2_tau, decision_delay, alpha, delay_spread)
   * - R9
     - d lands short while az1 holds A
     - medium
     - az2 released 5 clocks after az1: with AZ1 + 8 the measured d was 35.1 at tt and 37.1 at ss_hot. On the drawn core both releases moved two clocks earlier (AZ1 = 22, AZ2 = 27; row D4)
     - channel_m2 d_lsb (row trip_reference, 28-36): see the results table in README.md
   * - R10
     - 1/f share sets the M = 4 noise ratio
     - medium
     - input pair W=6u L=0.5u (3 um2 of gate, chosen against the ramp-side load swing, note "Preamp: the summing-node device in triode far below its trip")
     - noise bench flicker_share 0.147 / 0.154 / 0.158 / 0.138 at tt / ss_cold / ss_hot / ff_hot (plan: at most 0.2); model_noise_ratio: pending (model)
   * - R11
     - 128-count benches convert only small steps
     - low
     - codes_m2 uses FD steps of 0 to 45 mV (column steps 3.3 to 44.1 mV over the corners)
     - channel_m2 prints each column's step (step_mv)
   * - R12
     - Columns disturb each other through the shared vb2 line (second review, case 1)
     - high
     - Fixed: each stage2 mirrors its load from a local diode fed by an NMOS unit on vb2 (now an NMOS line); the antiphase replica load is removed. Before the fix a column tripping 8 counts after the other 255 moved by -3.98 LSB (vb2 dipped 35.5 mV)
     - cmp_kick kick_shift_lsb 0.023 / 0.019 / 0.022 / 0.025 at tt / ss_cold / ss_hot / ff_hot (row kick_shift, max 0.2); the channel decks' replicas carry whole comparators, second stages included, on the real lines; note "Stage2 load kicks the vb2 line"
   * - R13
     - Ramp reset after a full-height ramp unchecked at slow corners; vrst impedance open (second review, case 2)
     - medium
     - vrst is specified in the ramp datasheet, section vrst specification (<= 100 ohm at DC, >= 10 uF with <= 0.1 ohm ESR at the pad, <= 2 ohm and 3 nH to the switch) and the ramp bench and the channel decks use those worst values
     - ramp bench reset_residue_lsb over starts after 64-count and full n_sig ramps, every corner (row ramp_restart, max 0.1): 0.0037-0.0113 over the corners; passing the residue to the model: pending (model)
   * - L1
     - The comparator benches loaded stage2's output with 3 fF. With the column's real load (wire, ls_down, a cell input) tau and the decision delay missed 45 ns and 60 ns at the hot corners.
     - high
     - Every comparator bench (cmp_delay, offset, az_loops, cmp_kick, cmp_load, the ramp and noise benches) loads stage2 with 2 fF of wire, ls_down on vddl and a sg13g2_buf_1 input; cmp_delay measures the delay at the ls_down output. ls_down's first inverter was cut to W 0.6u/0.6u, L 0.45u (its gates were about 10 fF of the output node) with a threshold near 1.2 V. On the new load with the old ls_down, tau read 46.1 ns at tt.
     - cmp_delay, four corners: tau_ns 34.3 / 32.6 / 42.3 / 35.2, delay_ns 44.9 / 41.7 / 50.1 / 48.7, recovery_ns 53.6 / 48.5 / 63.9 / 60.1 (rows stage2_tau, decision_delay, recovery)
   * - L2
     - ramp.span_top_v was computed, not measured, so a wrong d or offset could not move it.
     - medium
     - The ramp bench measures the ramp level where a live comparator, whose column fell by 1.0 V after its auto-zero, switches its ls_down output.
     - ramp bench span_top_v 2.239 / 2.235 / 2.236 / 2.245 V (locked row ramp_span_top); a scratch copy with az2 released 8 clocks later raised d by 3.74 mV and span_top_v by 3.74 mV
   * - L3
     - The noise estimate treated the ramp as an ideal source, while its bias mirror is copied 60 times into the ramp current.
     - medium
     - The specification's row stays the column-and-comparator figure. The noise bench also prints the ramp generator's part of one result at dark, mid-scale and full scale, labelled as an estimate. Its low-frequency part is row noise that does not average with M, and no row covers it.
     - noise bench at tt: ramp_dark_uv 24.2, ramp_mid_uv 286.1 (213.6 from 1 kHz), ramp_full_uv 530.9 (370.2 from 1 kHz); note "Ramp: the bias mirror's noise at full scale"
   * - L4
     - The comparator benches released az2 eight clocks after az1, the sequencer five.
     - medium
     - Every comparator bench runs the sequencer's releases (then 24 and 29 clocks into the pre-ramp, now 22 and 27, row D4).
     - offset at tt, nominal devices: offset_mv -2.85 (row offset); cmp_delay off_mv -2.44 at tt
   * - L5
     - ls_down's first inverter sat at stage2's auto-zero level and drew 6.8-8.8 uA from vdd during every auto-zero.
     - medium
     - A PMOS header driven by az2 turns the first inverter off while stage2 is auto-zeroed (ls_down gains the port az2, and its output reads high then).
     - cmp_load at tt: ls_i_az_ua 6.8e-8 (ls_down's vdd current in auto-zero)
   * - L6
     - The channel decks ran at reltol 1e-3 and were never compared with the sign-off's tolerances.
     - medium
     - make tolerance-check ran channel_m2 at tt both ways: every code moved by -1.5 LSB at reltol 1e-4, against the 0.25 LSB allowed. The channel decks now run at the sign-off's reltol, which took about 1.4 times as long.
     - note "channel_m2 at the sign-off's tolerances: codes 1.5 LSB apart"
   * - L7
     - stage2_tau read 23.3 ns at the crossing ff, 3.6 V, -20 C with the slow passives, on the 3 fF bench.
     - medium
     - Crossings are run after L1 by make crossings.
     - doc/crossings.md
   * - L8
     - The summing node A and stage2's gate g sat on the capacitors' bottom plates while B sat on top plates; stale text in ip/bias.sp and the comparator datasheet.
     - medium
     - A, B and g are on the top plates (cap_cmim PLUS) and the driven nodes on the bottom plates. With g on the top plate the kit model's 55 mOhm series resistor changed ngspice's gmin leak path and cmp_delay read a spread of 3.75 ns that tracked the crossing time, so the transient benches that hold floating nodes (cmp_delay, offset) set gmin to 1e-15 S.
     - cmp_delay spread_ns 0.10 at tt with g on the top plate (3.75 at gmin 1e-12); note "cmp_delay: a delay spread that followed ngspice's gmin"
   * - L9
     - Every bench pixel reset its FD through one 20 kOhm shared by all 256 pixels, so a row after a brighter row started about 8 mV low.
     - low
     - Each bench pixel resets from the stiff reset level; the 20 kOhm stays on the signal levels only. The reset gate's charge now partly returns to the stiff source, so a dark pixel's column step reads about -15 mV.
     - make rows-back-to-back at tt, M = 2: the second row's FD after reset moved 0.047 mV from the first row's, its steps within 0.05 mV of a single row and its codes equal; note "Bench pixel: FD reset from one 20 kohm shared by 256 FDs"
   * - D1
     - On the first drawn core alpha read 0.402 / 0.408 / 0.393 at tt / ss_hot / ff_hot against at least 0.4: g's leads crossed A's bar, pout's lead ran over the pair's A gate stubs, and A's gate stubs ran beside the pair's drain and tail stubs.
     - high
     - A and B on the first channel tracks, every top-plate bar on TopMetal2 with g's nearest the array, and g and pout dropped in a lane outside B, away from A. The weighted load on A fell from 46 to 25 fF.
     - cmp_delay, extracted core: alpha 0.437 / 0.442 / 0.442 / 0.430; note "alpha on the extracted comparator core"
   * - D2
     - The replica columns of the channel, ramp, cmp_kick and level_shift benches were built from the schematics and carried none of the drawn wiring. Built from the extracted core, cmp_kick read 0.255 LSB at tt (row kick_shift, max 0.2): the extraction couples each stage2's local load gate to the shared vb2 line.
     - high
     - make replica builds the replicas from ``signoff extract``. vb2's track moved next to the NMOS row and vb2's decoupling grew to 100 x 100 um of cap_cmim (9.8 pF).
     - cmp_kick kick_shift_lsb 0.105 at tt and 0.133 at ff_hot on the final layout; note "Replicas with the drawn core: the vb2 line kicked by 255 trips"
   * - D3
     - The drawn wiring on the preamp output and on g slows the preamp's pole from 11-14 ns to 26-33 ns, so decision_delay and recovery at ss_hot leave no room for more time constant in stage2, and make crossings read stage2_tau 22.68 ns at ff_cold_slow_passives (min 25).
     - medium
     - XM2N's gate contact moved beyond its source (g to out 0.18 fF instead of 0.25, which the stage's gain multiplies onto the preamp output), pout's lead narrowed to 0.3 um (1.6 fF less on the preamp output), and then XM2N's L from 0.8 to 0.9 um for stage2's resistance. Attempts that failed first are in the note.
     - cmp_delay, extracted core: tau_ns 25.96 at ff_cold_slow_passives, 30.7-39.7 at the corners; delay_ns 58.8 and recovery_ns 98.9 at ss_hot (section Drawn core of the comparator datasheet; doc/crossings.md); note "stage2's time constant below 25 ns at ff, 3.6 V, -20 C, slow passives"
   * - D4
     - On the drawn core the measured d read 34.63 / 32.90 / 34.53 / 36.78 LSB at tt / ss_cold / ss_hot / ff_hot (row trip_reference, 28-36): the drawn core's offset at ff_hot (+1.9 mV) and its slower decision add counts. Moving the releases earlier lowers the trip level, and the dark column then recovers from a smaller overdrive: recovery 103.8 ns at ss_hot with the releases three clocks earlier.
     - high
     - az1 and az2 released two clocks earlier (22 and 27 clocks into the pre-ramp, pre-ramp still 40), and the preamp clamp XMCL at W=2u L=0.5u (same W/L, a quarter of the junction on the preamp output).
     - channel_m2 d_lsb and cmp_delay recovery_ns at the four corners (README results table); note "Trip reference d above its window", note "Recovery: the trip level and the preamp's clamp"
   * - C1
     - The comparator's own timing rows have almost no margin at ss_hot (decision_delay 58.8 ns against 60, recovery 98.9 ns against 100), while the constraints behind them are far looser.
     - low
     - No redesign. The channel's datasheet states each of the two rows beside the constraint behind it: the worst reset crossing against the 64-count window, and the worst recovery against the 32-clock ramp reset. A later change that moves a row past its limit is mended in the comparator, never in the row.
     - doc/datasheet.md, section Timing behind the comparator's budgets: reset crossing 38.2 counts (ff_hot: d 34.84, offset 2.61 mV as 2.4 counts, 1 clock) of 64, recovery 98.9 ns (ss_hot) against 266.7 ns (CI run at ab68104)
   * - C2
     - L6 stayed open once the channel decks ran at the sign-off's reltol 1e-4: 1e-3 against 1e-4 had moved every code by 1.5 LSB, and no tighter run had been made, so whether 1e-4 has converged was not known.
     - medium
     - make tolerance-check ran channel_m2 at tt at reltol 1e-4 (as CI) and 1e-5, compared before quantization (C7). 1e-4 has not converged to 0.02 count: the crossings' difference moved by up to 0.13 count, all but 0.003 count of it in step with the column line's signal level (0.10-0.12 mV higher at 1e-5), and column 4's code by 0.5 LSB. CI keeps 1e-4 because 1e-5 took 1.82 times as long, and make tolerance-check is the recorded 1e-5 run.
     - make tolerance-check at tt: max_shift_count 0.1299 (cross_s - d, column 4; limit 0.02), tolerance_check = fail, 11 min 11 s at 1e-4 and 20 min 24 s at 1e-5; note "channel_m2 at the sign-off's tolerances: codes 1.5 LSB apart", section "reltol 1e-4 against 1e-5, compared before quantization"
   * - C3
     - codes_m2 reads 1.05 LSB at ss_cold with errors growing with the step (-0.11, -0.31, -0.63, -1.05 LSB), which looks like a gain error of about 4%.
     - medium
     - No change to the circuit: the error is the count's quantization. The channel decks print each column's unquantized reset and signal crossings beside its code. At ss_cold the reset crossings land 0.978 of a count into count 30 and are counted as 31, every code equals the signal crossing's whole counts less 31, and the crossings' difference is within 0.074 count of the step over the volts per count in every column.
     - channel_m2 at ss_cold, one run: d 30.978 counts, cross_s - d -18.902 / -4.708 / 9.576 / 23.973 counts against steps of -18.885 / -4.690 / 9.626 / 24.047 counts, codes -19 / -5 / 9 / 23 (code_error_lsb 1.047); note "codes_m2 at ss_cold: the count's quantization, not a gain error"; the model's crossings against the transistors' in the agreement bench at the four corners (README results table), after the ramp bench's fix in note "Ramp bench: the trip reference against the channel's"
   * - C3b
     - The model took its trip reference from the ramp bench, whose comparator tripped 0.37 count later than the channel's at tt (33.076 against 32.710 counts) and 0.57 count later at ff_hot, enough to flip whole codes of the agreement in both samples.
     - medium
     - The ramp bench drives ramp_rst, az1 and az2 through their ls_up drivers and 0.5 pF of line, as the channel does, in place of ideal 1 ns edges. Its trip then lands within 0.014 count (tt) and 0.031 count (ff_hot) of the channel's.
     - ramp bench at tt and ff_hot against channel_full and channel_m2's d; the agreement bench prints both reset crossings at every corner; note "Ramp bench: the trip reference against the channel's"
   * - C4
     - The ramp generator's row noise (24 uV at dark, 286 at mid-scale, 531 at full scale at tt, from .noise) stood in no document and outside the model.
     - medium
     - The model carries it: a slope error common to every sample and column of a row (the part below 1 kHz), and a slope and start error per ramp shared by the columns, sized from the noise bench's figures at the corner. Cutting it is work beyond the specification.
     - model bench (noise_ratio_m4 and dr_m4_db include it); doc/model.md section Noise; doc/datasheet.md section Noise gives it at dark, mid-scale and full scale at every corner beside the noise row
   * - C5
     - The codes of a pixel beyond full scale, of a column above its reset level by more than the trip reference and of a comparator that never trips were stated nowhere.
     - medium
     - logic_bench converts each of them in every mode: each signal sample counts its whole window. The model itself first counted 1 for the column above its reset level (its comparator rose only inside a window), note "Channel model: a column above its reset level, and noise past a window".
     - logic_bench: failures 0, modes_checked 5 (320 checks); doc/datasheet.md sections Inputs out of range (the codes), Operation (the read window of res) and Transfer (the least n_sig at each corner)
   * - C6
     - An agreement run at M = 2 with 128-count windows cannot fail for most model errors: a common timing error moves a CDS code by at most one count, and only a slope or shape error above about 4% exceeds it.
     - medium
     - The agreement bench converts the whole swing at M = 1 with full windows (channel_full's four live columns, fixed in that deck, with the other 252 columns at the replica groups' levels), every level tripping inside its window on both samples or the run fails, and the project row agreement_fraction holds the unquantized results (signal less reset crossing, in counts) within 0.5 LSB beside the locked code row. The model is given each live column's level at its own crossings, since the column lines move by about 0.1 mV within a window (note "Agreement: the column lines move within a window").
     - agreement bench at the four corners (README results table); known answers in make model_tests
   * - C7
     - The tolerance check compared codes, which move in whole counts: a 0.3-count crossing shift could pass and a 0.01-count one fail.
     - medium
     - The row measurement prints each column's crossings (d and cross_s, in counts from their windows' openings) and its levels to the microvolt, and a column with no edge in its first signal window voids the run (code_error_lsb 9999). scripts/compare_codes.py judges d, cross_s, their difference, the levels (in counts of the volts per count) and the volts per count (over the widest crossing) within 0.02 count, and prints the codes beside without a verdict.
     - make measure_tests (row_measure cases: known crossings and levels, worst error in both orders, a missing window, a dead output, no edge in a signal window, an output high through it) and make compare_tests (twelve pairs: within the limit and just outside it in one column in both run orders, the limit given, a failed run either side, a missing column, a missing cross_s field, an unread value, a run that stopped, a missing file); the first run is C2's
   * - C8
     - Counter power from the activity of real rows is not counting at 120 MHz (a dark M = 16 row counts about 5% of its clocks), the slow Liberty reads low, RTL activity names miss the routed netlist's, and OpenSTA falls back to default activity without a word.
     - high
     - counter_flow reads power on the routed netlist and its parasitics at the typical Liberty, its activity from an Icarus simulation of that netlist in the same run, over a signal window in which every clock counts (n_sig 1344, cmp never crossing); the M = 1 and M = 16 row averages with full windows are printed beside it, and so is the fraction of pins the activity reached. A fraction under 0.95 fails the run (with the activity aimed at a wrong scope, the same netlist read 112.5 uW on default activity).
     - counter_flow: power_uw 43.45, row_power_m1_uw 37.68, row_power_m16_uw 42.06, annotated_fraction 1 (453 of 453 pins); section Routed counter of the logic datasheet
   * - C9
     - A sample's noise is a quarter of an LSB, so at one fixed dark level the count's quantization dominates the read noise: 0.15-0.71 LSB at M = 1 and 68.7-82 dB of range at M = 4, depending on where the level falls within a count.
     - medium
     - The model bench reads noise on 256 columns whose own offsets spread their reset crossings, and whose dark levels spread their signal crossings, evenly across one count (a 16 x 16 grid), 24 rows at each M, as the rms of each column's standard deviation; the spread over the columns and two standard errors of the ratio (a jackknife over rows) are printed beside it, and an error above 0.02 fails the run. Spreading the dark level alone left the figure hanging on d's fraction of a count: 0.59 LSB at M = 1 at tt with d 33.08 counts, 0.45 LSB with d 32.70.
     - model bench at the four corners (README results table); known answers in make model_tests
   * - C10
     - The configuration is of kind models with no Liberty, so nothing but the project's reading of OpenSTA's reports stands behind the six counter rows; an untimed register or "No paths" read as zero would pass.
     - high
     - flow/read_reports.py fails on a missing or unparsed report, on "No paths found", and when the data pin of any register of the routed netlist (flip-flop, latch or clock gate) is missing from the setup or the hold report, except the synchroniser's and the carry gate's enable, which are untimed by design.
     - make flow_tests (part of make unit): slacks with the worst first and last, a violated slack, "No paths found", an untimed clock gate, an empty report, low and missing annotation, route counts and a missing route log, a short count. The agreement's worst pick: make model_tests (unequal differences in two columns in both orders, a missing transistor column or code, a failed run, a clipped crossing, a garbled line)
   * - C11
     - The counter of the first landing, routed by the stock flow, drew 161 uW counting every clock: eight flip-flops on the 120 MHz clock and a clock tree of 13 buffers for 20 flip-flops. With the analog 75.9 uW the column needs the counter under about 54 uW.
     - high
     - A Gray pair on the clock for the two low bits; the upper fourteen bits on the pair's wrap through a cascade of clock gates, counting down as their complement after clr so that inversion toggles none of them; one synchroniser flop instead of the plan's two (a metastable output has about 6 ns to resolve); flags clocked only when they change; one clock buffer and no tree. The flip-flops were first mapped to sg13g2_sdfrbpq_1, whose Liberty reads low (P1), and are now the stock plain ones. The ripple chain of the plan was not built.
     - counter_flow power_uw 50.27 uW on plain flip-flops (aim 45, missed; 43.45 uW read on the scan flop); tb_logic 129 passed in Icarus, in Verilator and on the routed netlist; logic_demo and the channel benches through d_cosim; note "Counter power counting every clock" has each step with its figure
   * - E1
     - The noise bench's column estimate read 8.5% low on a known answer (10 kOhm through a 2 MHz pole): the reset-minus-signal weight 4 sin^2(pi f dt) repeats every 141 kHz, and .noise's grid of 20 points a decade samples it at nearly random phases above a few hundred kHz.
     - medium
     - The estimate takes the weight's mean, 2, above 100 kHz and the exact weight below. The noise row rose at every corner and is still met.
     - make measure_tests (noise_measure cases); noise input_uv 330.8 / 299.2 / 362.1 / 373.6 uV (CI run at ab68104), 303.7 uV at tt before; note "Noise estimate: the reset-minus-signal weight on a coarse grid"
   * - E2
     - The column sink's current change left out the swing's two ends: ngspice's max and min over a from-to range skip a sweep point that rounding puts just outside it.
     - low
     - The measurement also reads the currents at 0.6 V and 1.8 V by interpolation.
     - make measure_tests (colsink_measure cases); colsink current_change_pct 0.1661 to 0.1672 % at tt; note "Colsink bench: the current change left out the ends of the swing"
   * - E3
     - cmp_load read the ramp load in auto-zero over a level range that spans the az1 and az2 releases, 139.6 fF at tt instead of 103.5 fF.
     - low
     - The levels were narrowed to 1.205-1.22 V and are checked against the release time.
     - make measure_tests (cmp_load_measure cases); note "cmp_load: the auto-zero ramp load read across the switch releases"
   * - E4
     - The junction areas of the hand-written netlists followed no one rule: multi-finger devices carried single-finger or halved figures, and single-finger devices W x 0.4 um where the kit draws 0.34 um.
     - low
     - Every MOS in ip/ now follows the kit's own finger split (outer strips 0.34 um, shared strips 0.38 um, given areas cover every finger). Block figures at tt moved by less than 1% of their values. The planted circuit fault's patch was regenerated on the relabelled ip/colsink.sp.
     - note "Junction areas of the MOS devices" (before and after at tt for colsink, level_shift, ramp, cmp_delay, offset, noise, az_loops, cmp_load and cmp_kick); fault_circuit caught by colsink_current
   * - P1
     - The counter's 43.45 uW rested on the scan flop sg13g2_sdfrbpq_1, whose Liberty CLK pin has no internal-power group for its functional toggle states (D != Q with SCE low), so OpenSTA fell back to a lower unconditioned group. The stock mapping reads 49.86 uW on the same flow.
     - high
     - The DFF map was removed and the flip-flops are the stock mapping's plain ones. The plan's 45 uW counter budget is missed; the column stays inside 130 uW.
     - counter_flow power_uw 50.27 uW counting every clock (row averages at M = 1 and M = 16 printed beside), slack and violations in the README results table; note "Counter power read low on the scan flop"
   * - P2
     - The agreement bench gave the model each live column's level read at the transistors' own crossings, so the model's input depended on the transistors' decision times; the model carried neither the kick of other columns' trips nor the count's boundary.
     - high
     - The model carries the kick per tripped column (cmp_kick kick_lsb_per_column) and the count boundary (level_shift count_boundary_ns, the cell and release delays), and the agreement bench gives it each column's level settled before its reset and signal windows. With those levels agreement_fraction read 0.61 LSB at ss_hot: the shared vbnc line, kicked by the 256 cascodes' Cgd at the pixel transfer, was still recovering in the signal windows (time constant near 1 us) and moved the column lines by up to 0.34 mV. vbnc is now driven by 16 units (ip/bias.sp).
     - agreement and agreement_fraction at every corner (README results table); before the vbnc fix 0.3735 / 0.268 / 0.6106 / 0.4728 LSB, after it 0.0924 at ss_hot and 0.0766 at ff_hot by signoff sim; notes "Agreement with levels fixed before the windows" and "Agreement at ss_hot: the vbnc line's slow recovery from the pixel transfer"
   * - P3
     - model_dnl read 0.0617-0.0620 LSB at every corner, the 1/16-LSB step of the code-density sweep, not the design's DNL.
     - medium
     - DNL and INL come from the code transition levels, each bisected on the column step to 1/2000 of the mean code width (endpoint line); the widest bracket is printed and a project row holds it within 0.001 LSB. The datasheet's linearity plot is drawn from the transition levels.
     - model dnl_lsb, inl_lsb and transition_resolution_lsb at every corner (README results table); make model_tests (known transitions, worst picked in both orders, a missing and a garbled transition); note "model_dnl read the sweep's step, not the DNL"
   * - P4
     - The M = 16 record mixed two designs, and its columns 2-4 drifted by 0.46-0.63 count over the row beyond their column lines' rise, as if the ramp were 0.07 % steeper by the row's end; not traced.
     - medium
     - Bench ramp_drift runs the 16 full ramps of an M = 16 row on the real ramp, bias and vrst path with live and replica columns, and prints each ramp's start and slope and each column's crossings. The ramp does not drift (one step of about 0.01 LSB between its first and second full ramps, from vbpc's recovery after a reset). The crossings' drift at ff_hot is the comparator's: stage2's hold node leaks through its off az2 switch, up to -0.33 count over the row near full scale (about -0.2 LSB on an M = 16 result); it is stated open, no row holds it. make m16-ff-hot was rerun on one design.
     - row ramp_drift (slope change over the row within 0.25 LSB at full scale) at every corner; note "The drift of a long row is the comparator's, not the ramp's"; the M = 16 record in the datasheet and note "M = 16 record at ff_hot"
   * - P5
     - counter.sdc gave the sequencer lines a 0.5 ns edge, while its own RC figures put the far column near 4.5 ns, where the input buffers exceed the library's maximum transition; the routed self-check ran at zero delay, so it checked function only.
     - medium
     - Each sequencer line is repeated by one sg13g2_buf_8 every 64 columns, so the far column sees 0.39 ns at the slow Liberty, and the SDC states the line as built (0.4 / 0.12 ns). counter_flow prints the maximum transition, capacitance and fanout violations at the slow and fast Liberty, held at 0 by six rows, and runs a timed self-check: SDF from OpenSTA at the slow (maxima) and fast (minima) Liberty in Icarus, routed counters at the near and far column beside the RTL counter, asynchronous comparator edges kept 1 ns from the clock edges, every M, n_sig 64 to 2047, back-to-back rows and a reset mid-row.
     - counter_flow: rows max_transition_slow/fast, max_capacitance_slow/fast, max_fanout_slow/fast (0) and timed_logic_slow/fast (0 failures of 128 results each); make flow_tests; notes "Sequencer lines' edge at the far column" and "Icarus takes the typical value of an SDF triple"
   * - P6
     - model_dr misses 72 dB at three corners: at a quarter-LSB sample noise the count's quantization is about 0.2 of the 0.27 LSB read noise at M = 4.
     - low (stretch row)
     - Open: the half-count mode, item 1 of "Beyond the specification" in pier-slope: architecture.
     - model dr_m4_db printed at every corner (stretch, fails nothing)
   * - P7
     - Today's comparator core is 82.3 um wide, so 256 columns would span 21 mm against a 20 um pitch.
     - high (product)
     - Open: the column at pitch, item 2 of "Beyond the specification" in pier-slope: architecture.
     - not yet built
   * - P8
     - Gain steps x4 and x8 would lose the reset crossing, because d is fixed in counts while the offset and noise it must clear are in volts.
     - high (planned mode)
     - Open: ramp trim and gain steps, item 3 of "Beyond the specification" in pier-slope: architecture (d and the reset window held in volts at every gain). The d of this design (about 59 counts) is the x1 value.
     - not yet built
   * - P9
     - At a 20 um pitch the comparator's symmetry goes: neighbours' units become lateral neighbours, col runs the tile's height and the ramp crosses at one height.
     - high (planned layout)
     - Open: the column at pitch (mirrored ramp and col, grounded shields, an extracted row of three tiles).
     - not yet built
   * - P10
     - A flop clocked by cmp for the half count would cost about 2.5 uW and can disagree with D by a whole count in the synchroniser's aperture.
     - medium (planned mode)
     - Open: the half-count mode samples cmp on the falling clock edge through a clock gate enabled by fine and win. The counter now draws 50.27 uW, so the column has about 3.6 uW left for it.
     - not yet built
   * - P11
     - The counter's square floorplan stays off the pitch; a 20 um strip needs about 480 um of height.
     - medium (planned layout)
     - Open: the column at pitch (counter flow on a 20 um die).
     - not yet built
   * - P12
     - Columns read at top and bottom have a ramp each; trimmed only to 1 %, neighbouring columns can differ by 2 %.
     - medium (planned mode)
     - Open: ramp trim and gain steps (trim steps of 0.1 % or finer).
     - not yet built
   * - P13
     - A dark pixel's signal crossing landed only a few counts into its window (dark level 12-22 mV above reset, d about 32 counts), so a dark column raised by an offset within the specification's 8 mV kept the comparator high at the window's opening and read as full scale: 95-96 at tt, ss_cold and ss_hot, and 96 at a cold, low-supply fast crossing.
     - high
     - d moved to about 59 counts: az1 and az2 fall 48 and 53 clocks into a 68-clock pre-ramp, the reset windows are 96 counts and the full n_sig is 1360. cmp_delay reaches the darkest crossing (a column 31 mV above reset) and prints each level's crossing count; channel_m2's first column is a dark pixel raised by 8 mV, and the project row dark_pixel holds its unquantized result within 0.5 LSB. The specification's codes_m2 row names 64-count reset ramps; the channel's reset windows are now 96 counts, because 64 cannot hold a reset crossing with +8 mV of offset and the darkest crossing with -8 mV with room for the comparator to settle (about 64 counts of spread at the slowest ramp). The row's limit is unchanged.
     - rows dark_pixel and trip_reference (54-62) at every corner, cmp_delay spread with the darkest level, channel_m2 at ff, 3.0 V, -20 C, fast passives (dark_error 0.024 LSB, outside CI); datasheet section "Dark pixel and the trip reference"; note "Dark pixel: room between the darkest crossing and the window's opening"
   * - P14
     - A bright column drew 139.6 uW at tt: below its trip the mirror carried the whole tail twice.
     - medium
     - Limiters cap both mirror legs; a cascode keeps their kick off vb2.
     - channel_full's worst column, cmp_kick
