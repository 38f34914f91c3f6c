offset bench: residual offset after auto-zero and its droop over an M = 16 hold
* row timing
.param tc=8.333333333n lsb=0.9765625m vrst=1.2 vcr=1.7
.include $ROOT/benches/lib/az_release.sp
.param tpr={120*tc} taz1={tpr+az1_clk*tc} taz2={tpr+az2_clk*tc} tpe={tpr+pre_clk*tc}
* trip 1: 40 LSB at the real slope, then 32 LSB at 1/32 of it through the trip
.param ta={tpe+32*tc} tb={ta+40*tc} tc1={tb+1024*tc}
* Hold 93 us past a full-height ramp, the ramp at its top: out is then high and
* A about 0.58 V above its trip, the worse state for the switches' leakage.
.param th={tc1+40n+32*tc+93u} tb2={th+40*tc} tc2={tb2+1024*tc} tend={tc2+40n+32*tc}

* Lower gmin: A, B and g float for 93 us, and the default 1e-12 S would add a
* leak that the silicon does not have.
.option gmin=1e-15

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* ramp and column
Vr ramp0 0 pwl(0 {vrst} {tpr} {vrst} {tpe} {vrst+pre_clk*lsb} {tpe+40n} {vrst}
+ {ta} {vrst} {tb} {vrst+40*lsb} {tc1} {vrst+72*lsb} {tc1+40n} {vrst}
+ {tc1+40n+32*tc+100n} {vrst} {tc1+40n+32*tc+11u} {vrst+1360*lsb} {th-100n} {vrst+1360*lsb}
+ {th} {vrst} {tb2} {vrst+40*lsb} {tc2} {vrst+72*lsb} {tc2+40n} {vrst})
Rr ramp0 ramp 100
Vc col0 0 {vcr}
Rc col0 col 1k

* control lines from ls_up, 1 ns edges
Vaz1 az10 0 pwl(0 {vdd} {taz1} {vdd} {taz1+1n} 0)
Raz1 az10 az1 500
Vaz2 az20 0 pwl(0 {vdd} {taz2} {vdd} {taz2+1n} 0)
Raz2 az20 az2 500

* comparator with the column's next stage
XC ramp col out az1 az2 vbt vb2 vdd 0 comparator
Cw out 0 2f
XL out az2 lo vdd vddl 0 ls_down
XI lb lo vddl 0 sg13g2_buf_1

.save v(vdd) v(vddl) v(ramp) v(az2) v(lo)
.control
tran 0.5n 113.25u 0 20n
* inputs of the offset measurement
let lsb = 0.9765625m
let t_trip1 = 1.83u
let t_trip2 = 104.04u
.endc
.include $ROOT/benches/lib/offset_measure.sp
.end
