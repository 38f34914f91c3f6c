* auto-zero releases, clocks into the 40-clock pre-ramp, as rtl/sequencer.sv makes them
.param az1_clk=22 az2_clk=27
