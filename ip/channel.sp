.subckt channel iref vrst ramp rst_l az1_l az2_l ramp_rst az1 az2
+ vbn vbnc vbt vb2 rcol1 rcol2 rcol3 rcol4 rcol5 rcol6 rcol7 rcol8
+ vdd vdd_rep vddl vss params: nlive=4
Xbias iref vbn vbnc vbp vbpc vbt vb2 vdd vss bias
Xramp ramp vrst ramp_rst vbp vbpc vdd vss ramp

* control drivers, vddl in, vdd out to every column
Xls_rst rst_l ramp_rst vdd vddl vss ls_up
Xls_az1 az1_l az1 vdd vddl vss ls_up
Xls_az2 az2_l az2 vdd vddl vss ls_up
* wire loads, 5 mm of Metal2 across 256 columns
Cw_rst ramp_rst vss 0.5p
Cw_az1 az1 vss 0.5p
Cw_az2 az2 vss 0.5p

* The 256 - nlive other columns are eight replica groups of column_rep (make
* replica), because m= on a subcircuit instance does not reach the kit devices
* two levels down. A group auto-zeroes and trips at its own pixel level, so it
* kicks the ramp and vb2 as 32 columns tripping at once, a worst case since
* real columns at one level trip within a count of each other.
* vdd_rep lets a deck meter the live columns apart from them.
Xg1 rcol1 ramp ro1 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg2 rcol2 ramp ro2 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg3 rcol3 ramp ro3 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg4 rcol4 ramp ro4 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg5 rcol5 ramp ro5 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg6 rcol6 ramp ro6 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg7 rcol7 ramp ro7 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult=32
Xg8 rcol8 ramp ro8 az1 az2 vbn vbnc vbt vb2 vdd_rep vddl vss column_rep mult={32-nlive}
.ends channel
