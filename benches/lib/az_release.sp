* auto-zero releases and row lengths, clocks, as rtl/sequencer.sv makes them:
* az1 and az2 fall this far into the pre-ramp, which is pre_clk long, and a
* reset window is rwin_clk long
.param az1_clk=48 az2_clk=53 pre_clk=68 rwin_clk=96
