source $::env(PROJECT_ROOT)/flow/load.tcl
write_sdf -divider . -digits 4 $::env(SDF)
