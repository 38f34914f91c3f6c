export DESIGN_NAME     = counter
export DESIGN_NICKNAME = counter
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/counter.sv $(PROJECT_ROOT)/flow/clock_gate_cell.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/counter.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS           = slow fast
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.05
export BUFFER_PORTS_ARGS = -inputs
export OR_SEED           = 1

# One buffer at the clock input and no tree behind it: each gate drives its own
# bit and the next gate, and balancing the cascade would only add buffers.
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/clock_buffer.tcl
export CTS_ARGS    = -clk_nets clk
