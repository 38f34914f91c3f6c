channel_full bench: the whole channel at M = 1 over the full swing
.param m_log2 = 0
.param n_sig = 1360
.param fdrst = 2.75
* live pixels' FD steps, for column steps of about 0.88 st
.param st1 = 0 st2 = 0.37 st3 = 0.74 st4 = 1.12
* replica groups' FD steps, so the ramp sees trips all along the swing
.param rs1 = 0.05 rs2 = 0.2 rs3 = 0.35 rs4 = 0.5 rs5 = 0.65 rs6 = 0.8 rs7 = 0.95 rs8 = 1.1
.include $ROOT/benches/lib/row4.sp
* Put back trtol 7, which ngspice cuts to 1 for XSPICE devices. Keep the
* sign-off's reltol 1e-4: 1e-3 moves the codes at tt by 1.5 LSB.
.option xtrtol=7
.control
* inputs of the row measurement
let m_cms = 1
let win_r = 96
let win_s = 1360
* slope over the span, from d to d + 1024 counts
let slope_a = 32
let slope_b = 1056
let dark_col = 0
* one row, done at about 16.8 us
tran 1n 17.6u
.endc
.include $ROOT/benches/lib/row4_read.sp
.include $ROOT/benches/lib/row_measure.sp
.control
* analog power from start to done: a live column's share plus the shared
* blocks' over 256
let t0 = 60e-9
let t1 = -1
meas tran t1 when v(done_a)=$&vth rise=1
let tmp = -1
meas tran pc avg i(Vddc) from=$&t0 to=$&t1
meas tran plc avg i(Vddlc) from=$&t0 to=$&t1
meas tran ps avg i(Vdd) from=$&t0 to=$&t1
meas tran pls avg i(Vddl) from=$&t0 to=$&t1
let vd = v(vdd)[0]
let vl = v(vddl)[0]
let p_col = -(pc * vd + plc * vl) / nlive
let p_sh = -(ps * vd + pls * vl) / 256
let analog_power_uw = (p_col + p_sh) * 1e6
let p_col_uw = p_col * 1e6
let p_shared_uw = p_sh * 1e6
echo "column_share_uw = $&p_col_uw"
echo "shared_share_uw = $&p_shared_uw"
echo "analog_power_uw = $&analog_power_uw"
.endc
.end
