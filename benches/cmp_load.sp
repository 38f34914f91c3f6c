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
meas tran vddv find v(vdd) at=1n
let vhalf = vddv/2
let q = -integ(i(Vr))*1e15
let q2 = integ(i(Vm2))*1e15
let qt = integ(i(Vmt))*1e15
* ramp load while az1 holds A
meas tran qa1 find q when v(ramp)=1.21 rise=1
meas tran qa2 find q when v(ramp)=1.23 rise=1
let ramp_c_az_ff = (qa2-qa1)/0.02
* trip level and the loads around it
meas tran ttr when v(out)=$&vhalf rise=1 td=4.5u
meas tran vtr find v(ramp) at=$&ttr
let v1 = vtr - 0.025
let v2 = vtr - 0.010
let v3 = vtr + 0.010
let v4 = vtr + 0.025
meas tran q1 find q when v(ramp)=$&v1 rise=1 td=4.5u
meas tran q2b find q when v(ramp)=$&v2 rise=1 td=4.5u
meas tran q3 find q when v(ramp)=$&v3 rise=1 td=4.5u
meas tran q4 find q when v(ramp)=$&v4 rise=1 td=4.5u
let ramp_c_before_ff = (q2b-q1)/0.015
let ramp_c_after_ff = (q4-q3)/0.015
let ramp_kick_fc = (q3-q2b) - 0.01*ramp_c_before_ff - 0.01*ramp_c_after_ff
* bias lines: charge over the transfer, the ramp with its trip, and the reset
meas tran b2a find q2 at=3.9u
meas tran b2b find q2 at=4.5u
meas tran b2c find q2 at=13.9u
meas tran b2d find q2 at=15u
meas tran bta find qt at=3.9u
meas tran btb find qt at=4.5u
meas tran btc find qt at=13.9u
meas tran btd find qt at=15u
let vb2_q_tx_fc = b2b-b2a
let vb2_q_trip_fc = b2c-b2b
let vb2_q_reset_fc = b2d-b2c
let vbt_q_tx_fc = btb-bta
let vbt_q_trip_fc = btc-btb
let vbt_q_reset_fc = btd-btc
* supply current
meas tran iaz avg i(Vdc) from=0.5u to=1.1u
meas tran ilsaz avg i(Vdl) from=0.5u to=1.1u
meas tran ilslo avg i(Vdl) from=5u to=6u
meas tran ilshi avg i(Vdl) from=13.4u to=13.9u
meas tran ilo avg i(Vdc) from=5u to=6u
meas tran ihi avg i(Vdc) from=13.4u to=13.9u
let i_az_ua = iaz*1e6
let i_low_ua = ilo*1e6
let i_high_ua = ihi*1e6
let ls_i_az_ua = ilsaz*1e6
let ls_i_low_ua = ilslo*1e6
let ls_i_high_ua = ilshi*1e6
echo "ramp_c_az_ff = $&ramp_c_az_ff"
echo "ramp_c_before_ff = $&ramp_c_before_ff"
echo "ramp_c_after_ff = $&ramp_c_after_ff"
echo "ramp_kick_fc = $&ramp_kick_fc"
echo "vbt_q_tx_fc = $&vbt_q_tx_fc"
echo "vbt_q_trip_fc = $&vbt_q_trip_fc"
echo "vbt_q_reset_fc = $&vbt_q_reset_fc"
echo "vb2_q_tx_fc = $&vb2_q_tx_fc"
echo "vb2_q_trip_fc = $&vb2_q_trip_fc"
echo "vb2_q_reset_fc = $&vb2_q_reset_fc"
echo "i_az_ua = $&i_az_ua"
echo "i_low_ua = $&i_low_ua"
echo "i_high_ua = $&i_high_ua"
echo "ls_i_az_ua = $&ls_i_az_ua"
echo "ls_i_low_ua = $&ls_i_low_ua"
echo "ls_i_high_ua = $&ls_i_high_ua"
set vt0 = "$&vtr"
set vh = "$&vhalf"
* line sensitivity: +1 mV on vb2, then on vbt, after the auto-zero
alterparam s2=1
reset
tran 0.2n 14u 0 2n
meas tran ts2 when v(out)=$vh rise=1 td=4.5u
meas tran vs2 find v(ramp) at=$&ts2
let dtrip_vb2_lsb_per_mv = (vs2 - $vt0)/0.9765625m
echo "dtrip_vb2_lsb_per_mv = $&dtrip_vb2_lsb_per_mv"
alterparam s2=0
alterparam st1=1
reset
tran 0.2n 14u 0 2n
meas tran tst when v(out)=$vh rise=1 td=4.5u
meas tran vst find v(ramp) at=$&tst
let dtrip_vbt_lsb_per_mv = (vst - $vt0)/0.9765625m
echo "dtrip_vbt_lsb_per_mv = $&dtrip_vbt_lsb_per_mv"
.endc
.end
