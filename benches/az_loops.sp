az_loops bench: loop gain of both auto-zero loops
Vdd vdd 0 {vdd}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias
* ramp and column
Vr ramp0 0 1.2
Rr ramp0 ramp 100
Vc col0 0 1.7
Rc col0 col 1k
* both auto-zero switches held off
Vaz1 az1 0 0
Vaz2 az2 0 0
XC ramp col out az1 az2 vbt vb2 vdd 0 comparator
* the column's next stage, held off as in auto-zero
Vddl vddl 0 {vddl}
Vazh azh 0 {vdd}
Cw out 0 2f
XL out azh lo vdd vddl 0 ls_down
XI lb lo vddl 0 sg13g2_buf_1
* Close each loop through a 0 V probe outside its switch, so the operating point
* is the auto-zero one and the other loop stays closed while one is measured.
* preamp loop probe, B tied to its diode node
Vz1 xc.a xc.pout dc 0 ac 0
Iz1 0 xc.a dc 0 ac 0
Vsb xc.b xc.xpre.ob dc 0
* stage2 loop probe
Vz2 xc.xst2.g out dc 0 ac 0
Iz2 0 xc.xst2.g dc 0 ac 0
.control
* preamp loop, by double injection (series voltage, then shunt current)
alter Vz1 acmag=1
alter Iz1 acmag=0
ac dec 20 1k 10g
alter Vz1 acmag=0
alter Iz1 acmag=1
ac dec 20 1k 10g
* stage2 loop
alter Vz1 acmag=0
alter Iz1 acmag=0
alter Vz2 acmag=1
alter Iz2 acmag=0
ac dec 20 1k 10g
alter Vz2 acmag=0
alter Iz2 acmag=1
ac dec 20 1k 10g
.endc
.include $ROOT/benches/lib/az_loops_measure.sp
.control
* loop gains for the datasheet plot
setplot ac2
wrdata loop_preamp.txt tpdb tpph
setplot ac4
wrdata loop_stage2.txt tsdb tsph
.endc
.end
