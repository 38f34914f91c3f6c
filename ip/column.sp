.subckt column col ramp out az1 az2 vbn vbnc vbt vb2 vdd vddl vss
Xsink col vbn vbnc vss colsink
Xcmp ramp col cmp_o az1 az2 vbt vb2 vdd vss comparator
Xlsd cmp_o az2 out vdd vddl vss ls_down
* estimated wire load, comparator to level shifter, a few um of Metal1
Cw_cmp cmp_o vss 2f
.ends column
