#!/usr/bin/env bash
set -euo pipefail
export PROJECT_ROOT=$(pwd)
work=${SIGNOFF_DIR:-$PROJECT_ROOT/build/counter_flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -d "$platform" ] || { echo "counter_flow: no ihp-sg13g2 platform under $FLOW_HOME" >&2; exit 1; }
rm -rf "$work/orfs" "$work/timing" "$work/power" "$work/sdf"
mkdir -p "$work/orfs" "$work/timing" "$work/power" "$work/sdf"

# sg13g2_lgcp_1 leaves the platform's list of cells not to use: the gates are it
dont_use="sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" \
  WORK_HOME="$work/orfs" NUM_CORES=2 DONT_USE_CELLS="$dont_use" \
  > "$work/orfs/flow.log" 2>&1 || { tail -20 "$work/orfs/flow.log"; exit 1; }
results=$work/orfs/results/ihp-sg13g2/counter/base
logs=$work/orfs/logs/ihp-sg13g2/counter/base
export NETLIST=$results/6_final.v SPEF=$results/6_final.spef

for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  LIB=$lib sta -no_splash -exit "$PROJECT_ROOT/flow/timing.tcl" \
    > "$work/timing/$corner.rpt" 2>&1 || { tail -5 "$work/timing/$corner.rpt"; exit 1; }
done

# timed self-check: the routed counter with its own delays, beside the RTL counter
# Icarus reads OpenSTA's SDF only with plain instance names and no COND entries.
# The sequencer lines reach the near and the far column at the SDC's input delays.
sdf=$work/sdf
python3 flow/sdf_prepare.py rename "$NETLIST" "$SPEF" flow/counter.sdc "$sdf"
sed 's/^module counter (/module counter_rtl (/' rtl/counter.sv > "$sdf/counter_rtl.sv"
near_ps=$(awk '/^set_input_delay/ && / -min / {print $5 * 1000}' flow/counter.sdc)
far_ps=$(awk '/^set_input_delay/ && / -max / {print $5 * 1000}' flow/counter.sdc)
[ -n "$near_ps" ] && [ -n "$far_ps" ] || { echo "counter_flow: no input delays in counter.sdc" >&2; exit 1; }
iverilog -g2012 -gspecify -ginterconnect -Wno-timescale -o "$sdf/tb_sdf.vvp" -s tb_sdf \
  "$platform/verilog/sg13g2_stdcell.v" "$sdf/plain.v" "$sdf/counter_rtl.sv" rtl/clock_gate.sv \
  rtl/sequencer.sv flow/tb_sdf.sv > "$sdf/iverilog.log" 2>&1 || { tail -20 "$sdf/iverilog.log"; exit 1; }
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib pick=max ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib pick=min ;;
  esac
  LIB=$lib NETLIST=$sdf/plain.v SPEF=$sdf/plain.spef SDC=$sdf/plain.sdc SDF=$sdf/$corner.written.sdf \
    sta -no_splash -exit flow/sdf.tcl > "$sdf/$corner.sta.log" 2>&1 || { tail -5 "$sdf/$corner.sta.log"; exit 1; }
  python3 flow/sdf_prepare.py sdf $pick "$sdf/$corner.written.sdf" "$sdf/$corner.sdf"
  vvp -n "$sdf/tb_sdf.vvp" +sdf="$sdf/$corner.sdf" +near_ps=$near_ps +far_ps=$far_ps \
    > "$sdf/$corner.log" 2>&1 || { tail -5 "$sdf/$corner.log"; exit 1; }
done

# activity from the routed netlist itself, driven by the sequencer's windows
cd "$work/power"
iverilog -g2012 -o tb_power.vvp -s tb_power "$platform/verilog/sg13g2_stdcell.v" \
  "$NETLIST" "$PROJECT_ROOT/rtl/sequencer.sv" "$PROJECT_ROOT/flow/tb_power.sv" \
  > iverilog.log 2>&1 || { tail -20 iverilog.log; exit 1; }
# the logic's self-check on the routed counter (zero delay)
iverilog -g2012 -Wno-timescale -o tb_logic.vvp -s tb_logic "$platform/verilog/sg13g2_stdcell.v" \
  "$NETLIST" "$PROJECT_ROOT/rtl/sequencer.sv" "$PROJECT_ROOT/rtl/channel_logic.sv" \
  "$PROJECT_ROOT/tests/tb_logic.sv" > iverilog_logic.log 2>&1 || { tail -20 iverilog_logic.log; exit 1; }
vvp -n tb_logic.vvp > tb_logic.log 2>&1 || { tail -5 tb_logic.log; exit 1; }

# n_sig of the full swing, as the channel's full-swing deck sets it
n_sig=$(awk '/^\.param n_sig/ {print $NF}' "$PROJECT_ROOT/benches/channel_full.sp")
[ -n "$n_sig" ] || { echo "counter_flow: no n_sig in benches/channel_full.sp" >&2; exit 1; }
for run in "count 0" "row 0" "row 4"; do
  set -- $run
  name=$1_m$((1 << $2))
  vvp -n tb_power.vvp +scenario=$1 +m_log2=$2 +n_sig=$n_sig > "$name.sim.log" || { tail -5 "$name.sim.log"; exit 1; }
  mv activity.vcd "$name.vcd"
  LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib SCOPE=tb_power/dut VCD=$name.vcd \
    sta -no_splash -exit "$PROJECT_ROOT/flow/power.tcl" > "$name.rpt" 2>&1 || { tail -5 "$name.rpt"; exit 1; }
  rm -f "$name.vcd"
done
cd "$PROJECT_ROOT"

python3 flow/read_reports.py --netlist "$NETLIST" --route-log "$logs/5_2_route.log" \
  --slow "$work/timing/slow.rpt" --fast "$work/timing/fast.rpt" \
  --power "$work/power/count_m1.rpt" --row-m1 "$work/power/row_m1.rpt" \
  --row-m16 "$work/power/row_m16.rpt" --sim-logs "$work/power"/*.sim.log \
  --routed-logic "$work/power/tb_logic.log" \
  --sdf-slow "$work/sdf/slow.log" --sdf-fast "$work/sdf/fast.log"
