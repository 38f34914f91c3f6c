* pier-slope: channel (a level above the leaves; included by the channel decks)
* The shared blocks (bias, ramp, the three ls_up drivers of ramp_rst, az1 and
* az2) and the other columns as replica groups. A deck adds its live columns
* (ip/column.sp) on the same lines and the pixel models of every group.
*
* Replicas: the 256 - nlive other columns are eight groups; each group is one
* column multiplied by mult = 32 (the last one 32 - nlive): column_rep, the same
* netlist with every device's m multiplied, written from ip/column.sp and its
* leaves by benches/lib/gen_replica.py into build/bench/column_rep.sp (ngspice's
* m= on a subcircuit instance does not reach the kit devices two levels down),
* which the deck includes. So each group loads
* the ramp, the bias lines and the control drivers as 32 columns do and, since
* it auto-zeroes and trips at its own pixel level, it kicks the ramp and vb2 as
* 32 columns tripping together (a worst case for the kick: real columns at one
* level trip within a count of each other).
* Inputs rst_l, az1_l, az2_l: sequencer outputs at vddl levels (from standard
* cells). Outputs az1, az2, ramp_rst at vdd levels go to every column.
.subckt channel iref vrst ramp rst_l az1_l az2_l ramp_rst az1 az2
+ vbn vbnc vbt vb2 rcol1 rcol2 rcol3 rcol4 rcol5 rcol6 rcol7 rcol8
+ vdd vdd_rep vddl vss params: nlive=4
Xbias iref vbn vbnc vbp vbpc vbt vb2 vdd vss bias
Xramp ramp vrst ramp_rst vbp vbpc vdd vss ramp
Xls_rst rst_l ramp_rst vdd vddl vss ls_up
Xls_az1 az1_l az1 vdd vddl vss ls_up
Xls_az2 az2_l az2 vdd vddl vss ls_up
* control lines across 256 columns: about 5 mm of Metal2 each (wire load)
Cw_rst ramp_rst vss 0.5p
Cw_az1 az1 vss 0.5p
Cw_az2 az2 vss 0.5p
* replica groups (vdd_rep is their supply, so a deck can meter the live
* columns apart from them); outputs land on their own level-shifter loads
Xg1 rcol1 ramp ro1 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg2 rcol2 ramp ro2 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg3 rcol3 ramp ro3 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg4 rcol4 ramp ro4 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg5 rcol5 ramp ro5 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg6 rcol6 ramp ro6 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg7 rcol7 ramp ro7 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg8 rcol8 ramp ro8 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult={32-nlive}
.ends channel
