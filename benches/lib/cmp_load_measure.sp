* comparator load measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
meas tran vddv find v(vdd) at=1n
let vhalf = vddv/2
let q = -integ(i(Vr))*1e15
let q2 = integ(i(Vm2))*1e15
let qt = integ(i(Vmt))*1e15
* ramp load while az1 holds A: both levels must be passed before its release
let qa1 = -1
let qa2 = -1
let vaz1 = v_az[0]
let vaz2 = v_az[1]
meas tran qa1 find q when v(ramp)=$&vaz1 rise=1
meas tran qa2 find q when v(ramp)=$&vaz2 rise=1
let ramp_c_az_ff = (qa2-qa1)/(vaz2-vaz1)
let held = vecmax((v(ramp) ge vaz2)*(time lt $t_az1))
if (qa1 eq -1) | (qa2 eq -1) | (held lt 0.5)
  echo "cmp_load measure: the ramp did not pass both levels before the az1 release"
  let ramp_c_az_ff = 9999
end
* trip level and the loads around it
let ttr = -1
meas tran ttr when v(out)=$&vhalf rise=1 td=$t_ramp
let vtr = -1
meas tran vtr find v(ramp) at=$&ttr
let v1 = vtr - 0.025
let v2 = vtr - 0.010
let v3 = vtr + 0.010
let v4 = vtr + 0.025
let q1 = -1
let q2b = -1
let q3 = -1
let q4 = -1
meas tran q1 find q when v(ramp)=$&v1 rise=1 td=$t_ramp
meas tran q2b find q when v(ramp)=$&v2 rise=1 td=$t_ramp
meas tran q3 find q when v(ramp)=$&v3 rise=1 td=$t_ramp
meas tran q4 find q when v(ramp)=$&v4 rise=1 td=$t_ramp
let ramp_c_before_ff = (q2b-q1)/0.015
let ramp_c_after_ff = (q4-q3)/0.015
let ramp_kick_fc = (q3-q2b) - 0.01*ramp_c_before_ff - 0.01*ramp_c_after_ff
if (ttr lt $t_ramp) | (q1 eq -1) | (q2b eq -1) | (q3 eq -1) | (q4 eq -1)
  echo "cmp_load measure: no trip, or the ramp did not pass 25 mV around it"
  let ramp_c_before_ff = 9999
  let ramp_c_after_ff = 9999
  let ramp_kick_fc = 9999
  let vtr = -1
end
* bias lines: charge over the transfer, the ramp with its trip, and the reset
meas tran b2a find q2 at=$t_transfer
meas tran b2b find q2 at=$t_ramp
meas tran b2c find q2 at=$t_reset
meas tran b2d find q2 at=$t_end
meas tran bta find qt at=$t_transfer
meas tran btb find qt at=$t_ramp
meas tran btc find qt at=$t_reset
meas tran btd find qt at=$t_end
let vb2_q_tx_fc = b2b-b2a
let vb2_q_trip_fc = b2c-b2b
let vb2_q_reset_fc = b2d-b2c
let vbt_q_tx_fc = btb-bta
let vbt_q_trip_fc = btc-btb
let vbt_q_reset_fc = btd-btc
* supply current: auto-zero, A far below its trip, after the trip
meas tran iaz avg i(Vdc) from=$t_az_avg[1] to=$t_az_avg[2]
meas tran ilsaz avg i(Vdl) from=$t_az_avg[1] to=$t_az_avg[2]
meas tran ilslo avg i(Vdl) from=$t_low_avg[1] to=$t_low_avg[2]
meas tran ilshi avg i(Vdl) from=$t_high_avg[1] to=$t_high_avg[2]
meas tran ilo avg i(Vdc) from=$t_low_avg[1] to=$t_low_avg[2]
meas tran ihi avg i(Vdc) from=$t_high_avg[1] to=$t_high_avg[2]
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
.endc
