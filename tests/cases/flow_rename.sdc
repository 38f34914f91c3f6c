current_design counter
create_generated_clock -name carry -source [get_ports clk] -divide_by 4 \
  [get_pins u_cg_carry.u_icg/GCLK]
