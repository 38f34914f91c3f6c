cmp_load bench: one comparator's load and kicks on the shared lines
* steps of 1 mV on vb2 (s2) and vbt (st1) after the auto-zero
.param s2=0 st1=0
* supplies and bias, the comparator's supply on its own meter
Vdd vdd 0 {vdd}
Vdc vdd vddc 0
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt0 vb20 vdd 0 bias
* The comparator hangs on ideal followers of the bias lines, each through an
* ammeter, so the charge it moves is measured without the line's own response.
Vst st 0 pwl(0 0 1.6u 0 1.61u 1m)
Eb2 vb2 0 vol='v(vb20)+s2*v(st)'
Vm2 vb2 vb2c 0
Ebt vbt 0 vol='v(vbt0)+st1*v(st)'
Vmt vbt vbtc 0
* one row: auto-zero, pre-ramp, reset, the column's 1.0 V fall at 4 us and a
* ramp through the trip
Vr ramp0 0 pwl(0 1.2 1u 1.2 1.33333u 1.23906 1.37333u 1.2 4.5u 1.2 14u 2.31328 14.06u 1.2)
Rr ramp0 ramp 100
Vc col0 0 pwl(0 1.7 4u 1.7 4.1u 0.7)
Rc col0 col 1k
Vaz1 az10 0 pwl(0 {vdd} 1.2u {vdd} 1.201u 0)
Raz1 az10 az1 500
Vaz2 az20 0 pwl(0 {vdd} 1.24167u {vdd} 1.24267u 0)
Raz2 az20 az2 500
XC ramp col out az1 az2 vbtc vb2c vddc 0 comparator
* the column's next stage, on its own supply meter
Vddl vddl 0 {vddl}
Vdl vdd vddls 0
Cw out 0 2f
XL out az2 lo vddls vddl 0 ls_down
XI lb lo vddl 0 sg13g2_buf_1
.control
tran 0.2n 15u 0 2n
* inputs of the load measurement
* Give the times as quoted text: set keeps 15u unquoted as 1.5E-05, which
* .meas then finds out of the run's interval.
* The pre-ramp reaches 1.2234 V at the az1 release (1.2 us): read its load
* from 1.205 to 1.22 V, before the release's own charge.
let v_az = vector(2)
let v_az[0] = 1.205
let v_az[1] = 1.22
set t_az1 = "1.2u"
set t_transfer = "3.9u"
set t_ramp = "4.5u"
set t_reset = "13.9u"
set t_end = "15u"
set t_az_avg = ( "0.5u" "1.1u" )
set t_low_avg = ( "5u" "6u" )
set t_high_avg = ( "13.4u" "13.9u" )
.endc
.include $ROOT/benches/lib/cmp_load_measure.sp
.control
* line sensitivity: +1 mV on vb2, then on vbt, after the auto-zero
alterparam s2=1
reset
tran 0.2n 14u 0 2n
set shift_t = ts2
set shift_v = vs2
set shift_name = dtrip_vb2_lsb_per_mv
.endc
.include $ROOT/benches/lib/cmp_load_shift_measure.sp
.control
alterparam s2=0
alterparam st1=1
reset
tran 0.2n 14u 0 2n
set shift_t = tst
set shift_v = vst
set shift_name = dtrip_vbt_lsb_per_mv
.endc
.include $ROOT/benches/lib/cmp_load_shift_measure.sp
.end
