# pier-slope: builds and checks everything from source.
#
#   make demo     the main job: set-up, build, then one conversion of the whole
#                 channel on transistors at the typical corner (channel_full
#                 bench through signoff, about 20 minutes), printing the codes
#   make test     set-up, build, unit tests, `signoff run` on each configuration
#                 in signoff/, and signoff/pending printed (what .ci/run calls)
#
#   make setup    check the tools, install what is missing (scripts/setup.sh)
#   make cosim    Verilated shared objects for ngspice's d_cosim device:
#                 build/cosim/channel_logic_n4.so and _n5.so (four and five
#                 live columns)
#   make rows     rewrite the channel decks' generated shell, benches/lib/row[45]*.sp
#   make layout   the comparator core's GDS from layout/comparator.py (build/gds/)
#   make model    the Verilated channel model and its bench top (build/model/),
#                 which the model and agreement benches run
#   make unit     logic self-check (Icarus and Verilator) and reset test (Icarus),
#                 d_cosim demonstration, known-answer cases of the row measurement,
#                 of the tolerance check, of the counter flow's report reading and
#                 of the model's figures
#   make logic_bench  the logic's self-check on the model's comparator edges
#                 (the logic_bench bench runs it)
#   make counter_flow  rtl/counter.sv through the stock OpenROAD flow, timing at the
#                 slow and fast Liberty corners, power at the typical one
#                 (build/counter_flow/)
#   make synth    counter and sequencer through Yosys (generic cells)
#   make signoff  `signoff run` on each configuration in signoff/
#   make crossings  each block's shortest bench at the five crossings of the
#                 specification's ranges (benches/crossings.toml), outside CI;
#                 writes doc/crossings.md
#
# One compile job per object (JOBS); no host-specific code generation flags.

SHELL       := bash
RTL         := rtl/clock_gate.sv rtl/counter.sv rtl/sequencer.sv rtl/channel_logic.sv
SHIM        := cosim/channel_shim.cpp
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)
VERILATOR   ?= verilator
IVERILOG    ?= iverilog
VVP         ?= vvp
YOSYS       ?= yosys
NGSPICE     ?= ngspice
SIGNOFF     ?= signoff
JOBS        ?= 1
COSIM_N     := 4 5
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BUILD := build
COSIM_SO := $(foreach n,$(COSIM_N),$(BUILD)/cosim/channel_logic_n$(n).so)

REPLICA_SRC := ip/column.sp ip/colsink.sp $(BUILD)/extracted/comparator.spice ip/ls_down.sp benches/lib/pixel.sp

ROW_N := 4

.PHONY: all setup rows replica cosim layout unit selfcheck selfcheck_verilator flow_tests counter_flow reset logic_demo measure_tests compare_tests synth signoff crossings pending demo test clean logic_bench
.PHONY: tolerance-check rows-back-to-back model m16-ff-hot model-plots plots
all: cosim replica layout model unit

setup:
	bash scripts/setup.sh

cosim: $(COSIM_SO)

# The channel decks' shared row shell (generated, committed with its generator).
rows:
	python3 benches/lib/gen_row.py $(ROW_N) benches/lib/row$(ROW_N)_read.sp > benches/lib/row$(ROW_N).sp
	python3 benches/lib/gen_row.py $(ROW_N) benches/lib/row$(ROW_N)x2_read.sp 2 > benches/lib/row$(ROW_N)x2.sp
	python3 benches/lib/gen_row.py 5 benches/lib/row5_read.sp > benches/lib/row5.sp

# The comparator core, drawn by a klayout.db script from the kit's PCells.
PYTHON_EXE ?= python3
layout: $(BUILD)/gds/comparator.gds
$(BUILD)/gds/comparator.gds: layout/comparator.py
	@mkdir -p $(BUILD)/gds
	$(PYTHON_EXE) layout/comparator.py $@

# The channel decks' replica groups (see ip/channel.sp), with the comparator's
# extracted layout, as the live columns have it.
replica: $(BUILD)/bench/column_rep.sp
$(BUILD)/extracted/comparator.spice: $(BUILD)/gds/comparator.gds signoff/pier_slope.toml
	$(SIGNOFF) extract signoff/pier_slope.toml comparator
	@test -s $@
$(BUILD)/bench/column_rep.sp: benches/lib/gen_replica.py $(REPLICA_SRC)
	@mkdir -p $(BUILD)/bench
	python3 benches/lib/gen_replica.py $@ $(REPLICA_SRC)

# One object per column count N: vin is N + 17 bits, vout 16N + 9 bits.
$(BUILD)/cosim/channel_logic_n%.so: $(RTL) $(SHIM) Makefile
	@mkdir -p $(BUILD)/cosim
	rm -rf $(BUILD)/cosim/obj_n$*
	$(VERILATOR) --cc --exe --build -j $(JOBS) -Wall -Wno-DECLFILENAME --x-initial-edge \
	  --Mdir $(BUILD)/cosim/obj_n$* --prefix Vlng --top-module channel_logic -GN=$* \
	  -CFLAGS "-fPIC -I$(NGSPICE_SRC) -DCOSIM_IN_BITS=$$(($* + 17)) -DCOSIM_OUT_BITS=$$((16 * $* + 9))" \
	  -LDFLAGS "-shared" -o channel_logic_n$*.so $(RTL) $(abspath $(SHIM)) \
	  > $(BUILD)/cosim/build_n$*.log 2>&1 || (tail -30 $(BUILD)/cosim/build_n$*.log; exit 1)
	cp $(BUILD)/cosim/obj_n$*/channel_logic_n$*.so $@.tmp && mv $@.tmp $@

# The real-number channel model and its bench top, Verilated (the model and
# agreement benches run it).
MODEL_SRC := rtl/clock_gate.sv rtl/counter.sv rtl/sequencer.sv model/channel_model.sv model/tb_model.sv
model: $(BUILD)/model/tb_model
$(BUILD)/model/tb_model: $(MODEL_SRC)
	@mkdir -p $(BUILD)/model
	rm -rf $(BUILD)/model/obj
	$(VERILATOR) --binary --timing -j $(JOBS) -Wno-TIMESCALEMOD --Mdir $(BUILD)/model/obj \
	  --top-module tb_model -o tb_model $(MODEL_SRC) > $(BUILD)/model/build.log 2>&1 \
	  || (tail -30 $(BUILD)/model/build.log; exit 1)
	cp $(BUILD)/model/obj/tb_model $@.tmp && mv $@.tmp $@

unit: selfcheck selfcheck_verilator reset logic_demo measure_tests compare_tests flow_tests model_tests

selfcheck: $(BUILD)/sim/tb_logic.vvp
	$(VVP) -n $< | tee $(BUILD)/sim/tb_logic.log | tail -6
	@grep -q "^failures = 0$$" $(BUILD)/sim/tb_logic.log

# The same self-check compiled by Verilator (the simulator behind d_cosim): the
# cascade of clock gates must count alike in both.
selfcheck_verilator: $(RTL) tests/tb_logic.sv
	@mkdir -p $(BUILD)/sim
	rm -rf $(BUILD)/sim/vl_tb_logic
	$(VERILATOR) --binary --timing -j $(JOBS) -Wno-TIMESCALEMOD --Mdir $(BUILD)/sim/vl_tb_logic \
	  --top-module tb_logic -o tb_logic $(RTL) tests/tb_logic.sv > $(BUILD)/sim/vl_tb_logic.log 2>&1 \
	  || (tail -30 $(BUILD)/sim/vl_tb_logic.log; exit 1)
	$(BUILD)/sim/vl_tb_logic/tb_logic > $(BUILD)/sim/tb_logic_verilator.log
	@grep -E "^([0-9]+ passed|failures|modes_checked)" $(BUILD)/sim/tb_logic_verilator.log
	@grep -q "^failures = 0$$" $(BUILD)/sim/tb_logic_verilator.log

reset: $(BUILD)/sim/tb_reset.vvp
	$(VVP) -n $< | tee $(BUILD)/sim/tb_reset.log | tail -2
	@grep -q "^unknown_bits = 0$$" $(BUILD)/sim/tb_reset.log

# The logic's self-checking bench on the channel model's comparator edges
# (tests/logic_bench.sv, Icarus). It prints its failures and figures; a run that
# ends without the figures (a crash, a missing parameter, the clock bound) fails.
LOGIC_BENCH_SRC := rtl/clock_gate.sv rtl/counter.sv rtl/sequencer.sv model/channel_model.sv tests/logic_bench.sv
logic_bench: $(BUILD)/sim/logic_bench.vvp
	@$(VVP) -n $< +params=tests/cases/logic_params.txt > $(BUILD)/sim/logic_bench.log 2>&1; \
	grep -E "^(FAIL|[0-9]+ passed, [0-9]+ failed$$)" $(BUILD)/sim/logic_bench.log; \
	grep -E "^(failures|modes_checked) = [0-9]+$$" $(BUILD)/sim/logic_bench.log > $(BUILD)/sim/logic_bench.figures; \
	cat $(BUILD)/sim/logic_bench.figures; \
	test $$(wc -l < $(BUILD)/sim/logic_bench.figures) -eq 2 || \
	  { tail -5 $(BUILD)/sim/logic_bench.log; echo "logic_bench: no figures"; exit 1; }

$(BUILD)/sim/logic_bench.vvp: $(LOGIC_BENCH_SRC)
	@mkdir -p $(BUILD)/sim
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s logic_bench $(LOGIC_BENCH_SRC)

$(BUILD)/sim/tb_%.vvp: tests/tb_%.sv $(RTL)
	@mkdir -p $(BUILD)/sim
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ -s tb_$* $(RTL) $<

logic_demo: $(BUILD)/cosim/channel_logic_n4.so
	@mkdir -p $(BUILD)/sim
	$(NGSPICE) -b benches/logic_demo.sp > $(BUILD)/sim/logic_demo.log 2>&1
	@grep -E "^(win_edges|pre_ramp_edge|inv_edge|res[0-9]|demo_errors)" $(BUILD)/sim/logic_demo.log
	@grep -q "^demo_errors = 0$$" $(BUILD)/sim/logic_demo.log

# Known-answer cases of the benches' measurements (tests/cases/, most written by
# the generators tests/gen_*_cases.py): each prints case_result = pass or fail.
MEASURE_CASES := $(wildcard tests/cases/row_measure_*.sp tests/cases/ramp_noise_*.sp tests/cases/delay_measure_*.sp tests/cases/offset_measure_*.sp tests/cases/agreement_levels_*.sp tests/cases/window_crossings_*.sp \
  tests/cases/ramp_measure_*.sp tests/cases/noise_measure_*.sp tests/cases/cmp_load_measure_*.sp \
  tests/cases/az_loops_measure_*.sp tests/cases/colsink_measure_*.sp tests/cases/cmp_kick_measure_*.sp tests/cases/level_shift_measure_*.sp tests/cases/column_power_measure_*.sp \
  tests/cases/ramp_drift_measure_*.sp)
measure_tests:
	@mkdir -p $(BUILD)/sim
	@test -n "$(MEASURE_CASES)" || { echo "measure_tests: no cases"; exit 1; }
	@fail=0; for c in $(MEASURE_CASES); do \
	  n=$$(basename $$c .sp); \
	  $(NGSPICE) -b $$c > $(BUILD)/sim/$$n.log 2>&1; \
	  if grep -q "^case_result = pass$$" $(BUILD)/sim/$$n.log; then echo "$$n: pass"; \
	  else echo "$$n: FAIL (see $(BUILD)/sim/$$n.log)"; fail=1; fi; \
	done; exit $$fail

# read_slang elaborates the whole file set from its top; --top names the module.
synth:
	@mkdir -p $(BUILD)/synth
	for top in counter sequencer; do \
	  $(YOSYS) -q -l $(BUILD)/synth/$$top.log \
	    -p "read_slang --top $$top $(RTL); synth -top $$top; check -assert; stat" \
	    > /dev/null || exit 1; \
	  echo "$$top: $$(grep -E '^ +[0-9]+ cells$$' $(BUILD)/synth/$$top.log | tail -1 | tr -s ' ') (generic Yosys cells), 0 check problems"; \
	done

# `signoff run` whole on each configuration; its last line is the verdict
# (only SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0 with every failure
# on signoff/pending).
signoff: cosim replica layout model
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || exit 1; \
	done

# Runs outside CI, each recorded in notes/. tolerance-check runs channel_m2 at tt
# as CI does (the sign-off's reltol 1e-4, trtol 7) and a copy at reltol 1e-5,
# two runs at once, and compares their crossings, column levels and volts per
# count within 0.02 count (codes printed beside).
TOL := $(BUILD)/tolerance
tolerance-check: cosim replica
	@mkdir -p $(BUILD)/bench $(TOL)
	sed 's/^\.option xtrtol=7$$/.option xtrtol=7 reltol=1e-5/' benches/channel_m2.sp > $(BUILD)/bench/channel_m2_tight.sp
	@grep -qx '.option xtrtol=7 reltol=1e-5' $(BUILD)/bench/channel_m2_tight.sp || { echo "tolerance-check: no option line to change"; exit 1; }
	( time $(SIGNOFF) sim signoff/pier_slope.toml channel_m2 --corner tt --out $(TOL)/ci ) > $(TOL)/ci.out 2>&1 & \
	( time $(SIGNOFF) sim benches/recorded.toml channel_m2_tight --corner tt --out $(TOL)/tight ) > $(TOL)/tight.out 2>&1 & \
	wait; grep -h "^real" $(TOL)/ci.out $(TOL)/tight.out
	python3 scripts/compare_codes.py $(TOL)/ci/spec/channel_m2/tt/run.log $(TOL)/tight/spec/channel_m2_tight/tt/run.log

# One M = 16 row with full windows on transistors at ff_hot (about four hours,
# one thread), then the model at the levels it measured, and the drifts of each
# live column's crossings and A - B over the row's windows.
m16-ff-hot: cosim replica model
	$(SIGNOFF) sim benches/recorded.toml channel_m16 --corner ff_hot --out $(BUILD)/m16/run
	$(SIGNOFF) sim benches/recorded.toml channel_m16_model --corner ff_hot --out $(BUILD)/m16/model

# The datasheet's model plots: the model bench at tt, then the model's read noise
# at every M on its parameters (24 seeded rows each, about 4 minutes), then
# doc/plots/model_linearity.png and model_noise.png.
MODEL_TT := $(BUILD)/plots/model/spec/model/tt
model-plots: model
	$(SIGNOFF) sim signoff/pier_slope.toml model --corner tt --out $(BUILD)/plots/model
	$(BUILD)/model/tb_model +params=$(MODEL_TT)/params.txt +mode=noise +every_m +rows=24 +seed=1 \
	  +n_sig=$$(sed -n 's/^\.param n_sig = \([0-9]*\)$$/\1/p' benches/channel_full.sp) \
	  > $(MODEL_TT)/noise_every_m.log
	python3 scripts/plot_model.py $(MODEL_TT)/transitions.log $(MODEL_TT)/noise_every_m.log \
	  $$(awk '$$1 == "ramp.slope_v_per_ms" { printf "%.9g", $$2 / 120e3 }' $(MODEL_TT)/params.txt)

# The datasheets' other plots, from the run folders of a whole `signoff run`
# (SPEC): the ramp's and the comparator's benches at four corners, and the drawn core.
SPEC ?= $(BUILD)/signoff/pier_slope/spec
plots: layout
	@mkdir -p $(BUILD)/ramp_waves $(BUILD)/cmp_waves
	@for c in tt ss_cold ss_hot ff_hot; do \
	  cp $(SPEC)/ramp/$$c/ramp_wave.txt $(BUILD)/ramp_waves/$$c.txt && \
	  cp $(SPEC)/cmp_delay/$$c/cmp_wave.txt $(BUILD)/cmp_waves/cmp_wave_$$c.txt && \
	  cp $(SPEC)/cmp_delay/$$c/run.log $(BUILD)/cmp_waves/cmp_delay_run_$$c.log && \
	  cp $(SPEC)/az_loops/$$c/loop_preamp.txt $(BUILD)/cmp_waves/loop_preamp_$$c.txt && \
	  cp $(SPEC)/az_loops/$$c/loop_stage2.txt $(BUILD)/cmp_waves/loop_stage2_$$c.txt || exit 1; \
	done
	python3 scripts/plot_ramp.py
	python3 scripts/plot_comparator.py
	$(PYTHON_EXE) scripts/plot_layout.py

rows-back-to-back: cosim replica
	$(SIGNOFF) sim benches/recorded.toml channel_rows --corner tt --out $(BUILD)/rows_back_to_back

# Known answers of flow/read_reports.py (tests/cases/flow_*).
flow_tests:
	python3 tests/test_flow_reports.py

# Known answers of model/figures.py and of the model's delay levels
# (tests/cases/model_*, written by tests/gen_model_cases.py).
.PHONY: model_tests
model_tests: model
	python3 tests/test_model_figures.py

# The counter through the stock flow, its timing and its power (the bench
# counter_flow runs the same script in its own folder).
counter_flow:
	bash flow/counter_flow.sh

# Known answers of scripts/compare_codes.py (tests/cases/codes_*.log): for each
# pair, its exit status and the lines that must appear in what it prints.
compare_tests:
	@c=tests/cases; fail=0; \
	expect() { status=$$1; a=$$2; b=$$3; limit=$$4; shift 4; \
	  out=$$(python3 scripts/compare_codes.py $$c/$$a $$c/$$b $${limit#-} 2>&1); got=$$?; ok=1; \
	  test $$got = $$status || ok=0; \
	  for line in "$$@"; do echo "$$out" | grep -qF -- "$$line" || ok=0; done; \
	  if [ $$ok = 1 ]; then echo "compare_codes $$a $$b: pass"; \
	  else echo "compare_codes $$a $$b: FAIL (exit $$got, expected $$status)"; echo "$$out"; fail=1; fi; }; \
	expect 0 codes_ci.log codes_near.log - "d_shift_count = -0.0080 (column 3)" \
	  "cross_s_shift_count = -0.0150 (column 4)" "difference_shift_count = -0.0150 (column 4)" \
	  "colr_v_shift_count = +0.0102 (column 2)" "cols_v_shift_count = -0.0154 (column 3)" \
	  "volts_per_count_shift_count = +0.0096 (0.976000 / 0.976167 mV over 55.97 counts)" \
	  "code 23.5 / 24 (+0.5, not judged)" \
	  "max_shift_count = 0.0154 (cols_v, column 3), limit 0.02" "tolerance_check = pass"; \
	expect 0 codes_near.log codes_ci.log - "d_shift_count = +0.0080 (column 3)" \
	  "cols_v_shift_count = +0.0154 (column 3)" "volts_per_count_shift_count = -0.0096" \
	  "max_shift_count = 0.0154 (cols_v, column 3), limit 0.02" "tolerance_check = pass"; \
	expect 1 codes_ci.log codes_far.log - "cross_s_shift_count = +0.0210 (column 2)" \
	  "difference_shift_count = +0.0170 (column 2)" "cols_v_shift_count = -0.0195 (column 4)" \
	  "max_shift_count = 0.0210 (cross_s, column 2), limit 0.02" "tolerance_check = fail"; \
	expect 1 codes_far.log codes_ci.log - "cross_s_shift_count = -0.0210 (column 2)" \
	  "max_shift_count = 0.0210 (cross_s, column 2), limit 0.02" "tolerance_check = fail"; \
	expect 0 codes_ci.log codes_far.log 0.03 "max_shift_count = 0.0210 (cross_s, column 2), limit 0.03" \
	  "tolerance_check = pass"; \
	expect 1 codes_ci.log codes_failed.log - "codes_failed.log: the row measurement failed" "tolerance_check = fail"; \
	expect 1 codes_failed.log codes_ci.log - "codes_failed.log: the row measurement failed" "tolerance_check = fail"; \
	expect 1 codes_ci.log codes_nocolumn.log - "column 4 is in one run only" "tolerance_check = fail"; \
	expect 1 codes_ci.log codes_nocross.log - "codes_nocross.log: column 3: no field cross_s" "tolerance_check = fail"; \
	expect 1 codes_ci.log codes_garbled.log - "codes_garbled.log: unread line: column 2:" "tolerance_check = fail"; \
	expect 1 codes_ci.log codes_none.log - "codes_none.log: no column lines" "tolerance_check = fail"; \
	expect 1 codes_ci.log codes_absent.log - "codes_absent.log: No such file" "tolerance_check = fail"; \
	if [ $$fail = 0 ]; then echo "compare_tests: pass"; else echo "compare_tests: FAIL"; exit 1; fi
# One crossing at a time, two benches at once. signoff sim exits 1 on a
# missed row, so the loop goes on; scripts/crossings.py fails on a missing figure.
CROSSINGS := ss_cold_fast_passives ff_hot_low_supply ff_cold_slow_passives ss_cold_wide_gap ss_hot_narrow_gap
CROSSING_BENCHES := ramp cmp_delay az_loops offset cmp_kick colsink level_shift
crossings: replica
	@mkdir -p $(BUILD)/crossings doc
	@start=$$(date +%s); for c in $(CROSSINGS); do \
	  echo "== $$c"; \
	  $(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$c --samples 0 -j 2 \
	    --out $(BUILD)/crossings/$$c > $(BUILD)/crossings/$$c.log 2>&1; \
	  grep -E "^row .*(missed|failed)|Error" $(BUILD)/crossings/$$c.log; \
	done; \
	minutes=$$(( ($$(date +%s) - start + 30) / 60 )); \
	python3 scripts/crossings.py $(BUILD)/crossings $$minutes $$(git rev-parse --short HEAD) > doc/crossings.md.tmp \
	  && mv doc/crossings.md.tmp doc/crossings.md \
	  || { mv doc/crossings.md.tmp doc/crossings.md; exit 1; }
	@echo "doc/crossings.md written"

pending:
	@echo "== signoff/pending (unmet figures and parts not built yet)"
	@cat signoff/pending

demo: setup cosim replica
	$(SIGNOFF) sim signoff/pier_slope.toml channel_full --corner tt
	@grep -E "^(column [0-9]|code_error_lsb|d_lsb|slope_v_per_ms|analog_power_uw) " \
	  $(BUILD)/signoff/pier_slope.sim.channel_full/spec/channel_full/tt/run.log

test: setup cosim replica unit signoff pending

clean:
	rm -rf $(BUILD)
