# one Liberty corner a session, as signoff judges forwarded clocks
source $::env(PROJECT_ROOT)/flow/load.tcl
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# cell area, fill and decap cells left out
set area 0.0
set cells 0
foreach inst [get_cells *] {
  set master [get_property $inst ref_name]
  if {[string match sg13g2_fill* $master] || [string match sg13g2_decap* $master]} continue
  set area [expr {$area + [get_property [get_lib_cells */$master] area]}]
  incr cells
}
puts [format "Design area %.1f u^2 in %d cells" $area $cells]
report_checks -path_delay max -format end -group_path_count 10000 -endpoint_path_count 1
report_checks -path_delay min -format end -group_path_count 10000 -endpoint_path_count 1
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# design rules: the worst of each check, then every violator
puts "design rules worst"
report_check_types -max_slew -max_capacitance -max_fanout
puts "design rules violators"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "design rules end"
