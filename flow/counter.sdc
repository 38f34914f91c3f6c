current_design counter

set clk_period 8.333
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.15 [get_ports clk]

# carry clock: the low pair's wrap, at most one edge in four clocks
create_generated_clock -name carry -source [get_ports clk] -divide_by 4 \
  [get_pins u_cg_carry.u_icg/GCLK]

# hold_carry, up_down and the upper bits' clear change only while hold_carry
# blocks the carry clock, a clock before and after, so their paths into the
# carry clock's cells are not timed
set_false_path -from [get_clocks clk] -to [get_clocks carry]

# lines from the shared sequencer
# Each line runs about 5 mm across the 256 columns on Metal4 (3.2 kohm, 0.8 pF of
# wire and 0.8 pF of cell inputs). Unrepeated, its far column would see a 20-80%
# edge of 2.9 ns from an ideal driver, above the 2.51 ns that the library's inputs
# accept, so every line is repeated by one sg13g2_buf_8 every 64 columns. Each
# repeater drives 0.8 kohm and 0.41 pF (wire 0.2, 64 inputs 0.2, next repeater).
# Slow Liberty, far column: 0.34 ns out of the repeater and 0.19 ns of segment RC
# give 0.39 ns, and 0.36 ns clock-to-output plus 4 x 0.60 ns give 2.8 ns.
# Fast Liberty, near column: 0.12 ns, and 0.17 + 0.18 = 0.35 ns.
set sequencer_lines [get_ports {rst_n clr win inv}]
set_input_delay -clock clk -max 3.0 $sequencer_lines
set_input_delay -clock clk -min 0.3 $sequencer_lines
set_input_transition -max 0.4 $sequencer_lines
set_input_transition -min 0.12 $sequencer_lines

# cmp is asynchronous and enters the synchroniser untimed
set_false_path -from [get_ports cmp]
set_input_transition 0.3 [get_ports cmp]

# res is read after done, at least four clocks after the last count, so it
# gets a load and no output delay
set_load 0.005 [all_outputs]
