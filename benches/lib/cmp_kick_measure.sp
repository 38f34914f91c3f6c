* kick measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* The deck runs two transients and gives tck, t2 (the signal ramp's start) and
* others (the columns of the replica group) before them: run A (tran1), the replicas crossing before every live column,
* and run B (tran2), after them. A missing crossing, a run missing or the
* replicas out of order print every shift as 9999.
set kick_bad = 0
set run_a_bad = 0

* run A
setplot tran1
strcmp wrong "$curplot" "tran1"
if $wrong ne 0
  set kick_bad = 1
  set run_a_bad = 1
end
let tw = t2 + 20*tck
meas tran vddv find v(vddl) at=1n
let vhalf = vddv/2
foreach name ra a1 a2 a3 a4 a5 a6
  let $name = -1
end
meas tran ra when v(lor)=$&vhalf rise=1 td=$&tw
meas tran a1 when v(lo1)=$&vhalf rise=1 td=$&tw
meas tran a2 when v(lo2)=$&vhalf rise=1 td=$&tw
meas tran a3 when v(lo3)=$&vhalf rise=1 td=$&tw
meas tran a4 when v(lo4)=$&vhalf rise=1 td=$&tw
meas tran a5 when v(lo5)=$&vhalf rise=1 td=$&tw
meas tran a6 when v(lo6)=$&vhalf rise=1 td=$&tw

* line moves over the 64 clocks after the replicas' crossing
let tx0 = t2 + 120*tck
let tx1 = t2 + 184*tck
meas tran b2x find v(vb2) at=$&tx0
meas tran b2lo min v(vb2) from=$&tx0 to=$&tx1
meas tran b2hi max v(vb2) from=$&tx0 to=$&tx1
meas tran btx find v(vbt) at=$&tx0
meas tran btlo min v(vbt) from=$&tx0 to=$&tx1
meas tran bthi max v(vbt) from=$&tx0 to=$&tx1
let ta = vector(6)
let ta[0] = a1
let ta[1] = a2
let ta[2] = a3
let ta[3] = a4
let ta[4] = a5
let ta[5] = a6
let vb2_dip_mv = 1000*max(abs(b2lo - b2x), abs(b2hi - b2x))
let vbt_dip_mv = 1000*max(abs(btlo - btx), abs(bthi - btx))
if vecmin(ta) lt 0 | ra lt 0 | ra ge vecmin(ta)
  set kick_bad = 1
end

* run B
setplot tran2
strcmp wrong "$curplot" "tran2"
if $wrong ne 0
  set kick_bad = 1
end
let tw = t2 + 20*tck
meas tran vddv find v(vddl) at=1n
let vhalf = vddv/2
foreach name rb b1 bb2 b3 b4 b5 b6
  let $name = -1
end
meas tran rb when v(lor)=$&vhalf rise=1 td=$&tw
meas tran b1 when v(lo1)=$&vhalf rise=1 td=$&tw
meas tran bb2 when v(lo2)=$&vhalf rise=1 td=$&tw
meas tran b3 when v(lo3)=$&vhalf rise=1 td=$&tw
meas tran b4 when v(lo4)=$&vhalf rise=1 td=$&tw
meas tran b5 when v(lo5)=$&vhalf rise=1 td=$&tw
meas tran b6 when v(lo6)=$&vhalf rise=1 td=$&tw
let tb = vector(6)
let tb[0] = b1
let tb[1] = bb2
let tb[2] = b3
let tb[3] = b4
let tb[4] = b5
let tb[5] = b6
if vecmin(tb) lt 0 | rb le vecmax(tb)
  set kick_bad = 1
end

* shift of each live column's trip, run A against run B
let sh = (tran1.ta - tb)/tck
let kick_shift_lsb = vecmax(abs(sh))
* the model's kick: the mean shift over the six leads, per column tripped
let kick_lsb_per_column = mean(sh)/others
if $kick_bad ne 0
  echo "cmp_kick measure: a crossing or a run is missing, or the replicas are out of order"
  let sh = 9999 + 0*sh
  let kick_shift_lsb = 9999
  let kick_lsb_per_column = 9999
end
let s = sh[0]
echo "shift_1_lsb = $&s"
let s = sh[1]
echo "shift_2_lsb = $&s"
let s = sh[2]
echo "shift_4_lsb = $&s"
let s = sh[3]
echo "shift_8_lsb = $&s"
let s = sh[4]
echo "shift_16_lsb = $&s"
let s = sh[5]
echo "shift_32_lsb = $&s"
let v2 = 9999
let vt = 9999
if $run_a_bad eq 0
  let v2 = tran1.vb2_dip_mv
  let vt = tran1.vbt_dip_mv
end
echo "kick_shift_lsb = $&kick_shift_lsb"
echo "kick_lsb_per_column = $&kick_lsb_per_column"
echo "vb2_dip_mv = $&v2"
echo "vbt_dip_mv = $&vt"
.endc
