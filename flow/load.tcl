read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design counter
if {[info exists ::env(SDC)]} {
  read_sdc $::env(SDC)
} else {
  read_sdc $::env(PROJECT_ROOT)/flow/counter.sdc
}
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
