cmp_kick bench: a live column's trip shift when the 255 others trip before it
* row timing and the replicas' fall at the transfer (rfall, 100 in run A)
.param tc=8.333333333n lsb=0.9765625m vrst=1.2 vcr=1.7 rfall=100
.include $ROOT/benches/lib/az_release.sp
.param tpr={120*tc} taz1={tpr+az1_clk*tc} taz2={tpr+az2_clk*tc} tpe={tpr+pre_clk*tc}
.param t1={tpe+32*tc} t1e={t1+rwin_clk*tc} ttx={t1e+32*tc} t2={ttx+240*tc}
.param t2e={t2+240*tc} tend={t2e+32*tc}
.param tf=40n
* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias
* ramp: pre-ramp, reset ramp and signal ramp at 1 LSB per clock
Vr ramp0 0 pwl(0 {vrst} {tpr} {vrst} {tpe} {vrst+pre_clk*lsb} {tpe+tf} {vrst}
+ {t1} {vrst} {t1e} {vrst+rwin_clk*lsb} {t1e+tf} {vrst}
+ {t2} {vrst} {t2e} {vrst+240*lsb} {t2e+tf} {vrst})
Rr ramp0 ramp 100
* control lines from the level shifters
Vaz1 az10 0 pwl(0 {vdd} {taz1} {vdd} {taz1+1n} 0)
Raz1 az10 az1 500
Vaz2 az20 0 pwl(0 {vdd} {taz2} {vdd} {taz2+1n} 0)
Raz2 az20 az2 500
* the 255 other columns as one replica group
Vcr cr0 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr-rfall*lsb})
Rcr cr0 colr 1k
XR ramp colr outr az1 az2 vbt vb2 vdd 0 comparator_rep mult=255
* their wires, level shifters and cell inputs
Cwr outr 0 510f
XRl outr az2 lor vdd vddl 0 ls_down_rep mult=255
XRi lbr lor vddl 0 sg13g2_buf_1 m=255
* live columns k1..k6, falling 100 + dk LSB (dk = 1, 2, 4, 8, 16, 32)
Vc1 c10 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr-101*lsb})
Rc1 c10 col1 1k
X1 ramp col1 out1 az1 az2 vbt vb2 vdd 0 comparator
Cw1 out1 0 2f
XL1 out1 az2 lo1 vdd vddl 0 ls_down
XI1 lb1 lo1 vddl 0 sg13g2_buf_1
Vc2 c20 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr-102*lsb})
Rc2 c20 col2 1k
X2 ramp col2 out2 az1 az2 vbt vb2 vdd 0 comparator
Cw2 out2 0 2f
XL2 out2 az2 lo2 vdd vddl 0 ls_down
XI2 lb2 lo2 vddl 0 sg13g2_buf_1
Vc3 c30 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr-104*lsb})
Rc3 c30 col3 1k
X3 ramp col3 out3 az1 az2 vbt vb2 vdd 0 comparator
Cw3 out3 0 2f
XL3 out3 az2 lo3 vdd vddl 0 ls_down
XI3 lb3 lo3 vddl 0 sg13g2_buf_1
Vc4 c40 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr-108*lsb})
Rc4 c40 col4 1k
X4 ramp col4 out4 az1 az2 vbt vb2 vdd 0 comparator
Cw4 out4 0 2f
XL4 out4 az2 lo4 vdd vddl 0 ls_down
XI4 lb4 lo4 vddl 0 sg13g2_buf_1
Vc5 c50 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr-116*lsb})
Rc5 c50 col5 1k
X5 ramp col5 out5 az1 az2 vbt vb2 vdd 0 comparator
Cw5 out5 0 2f
XL5 out5 az2 lo5 vdd vddl 0 ls_down
XI5 lb5 lo5 vddl 0 sg13g2_buf_1
Vc6 c60 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr-132*lsb})
Rc6 c60 col6 1k
X6 ramp col6 out6 az1 az2 vbt vb2 vdd 0 comparator
Cw6 out6 0 2f
XL6 out6 az2 lo6 vdd vddl 0 ls_down
XI6 lb6 lo6 vddl 0 sg13g2_buf_1
.include $ROOT/build/bench/column_rep.sp
.save v(vdd) v(vddl) v(ramp) v(vbt) v(vb2) v(lor) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6)
.control
* inputs of the kick measurement: the clock, the signal ramp's start (588
* clocks) and the replica group's columns
let tck = 8.333333333n
let t2 = 588*tck
let others = 255

* run A: the replicas cross first
tran 0.2n 6.96u 0 2n

* run B: the replicas cross 32 counts after the last live column
alterparam rfall = 164
reset
tran 0.2n 6.96u 0 2n
.endc
.include $ROOT/benches/lib/cmp_kick_measure.sp
.end
