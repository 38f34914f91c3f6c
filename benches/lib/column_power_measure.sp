* column power from t0 to done: each live column k on its own supplies (Vddc<k>,
* Vddlc<k>, its pixel included), the column that draws the most, plus the shared
* blocks' supplies (Vdd, Vddl) over 256. Inputs: npow (columns metered), t0.
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
let vth_p = v(vddl)[0] / 2
let vd = v(vdd)[0]
let vl = v(vddl)[0]
let t1 = -1
meas tran t1 when v(done_a)=$&vth_p rise=1
let p_cols = vector(npow)
let k = 0
while k lt npow
  let kk = k + 1
  let ic = 1
  let il = 1
  meas tran ic avg i(Vddc$&kk) from=$&t0 to=$&t1
  meas tran il avg i(Vddlc$&kk) from=$&t0 to=$&t1
  let p_cols[k] = -(ic * vd + il * vl) * 1e6
  let p1 = p_cols[k]
  echo "power $&kk: column_uw = $&p1"
  let k = k + 1
end
let ps = 1
let pls = 1
meas tran ps avg i(Vdd) from=$&t0 to=$&t1
meas tran pls avg i(Vddl) from=$&t0 to=$&t1
let shared_share_uw = -(ps * vd + pls * vl) / 256 * 1e6
let column_share_uw = vecmax(p_cols)
let worst_column = 0
let k = 0
while k lt npow
  if p_cols[k] eq column_share_uw
    let worst_column = k + 1
  end
  let k = k + 1
end
* a supply that drew nothing, or no done, fails the row
let power_ok = (t1 gt t0) & (vecmin(p_cols) gt 0) & (shared_share_uw gt 0) & (k eq npow) & (npow gt 0)
let analog_power_uw = 9999
if power_ok gt 0.5
  let analog_power_uw = column_share_uw + shared_share_uw
else
  echo "column power: done, a column's supplies or the shared supplies could not be read"
end
echo "worst_column = $&worst_column"
echo "column_share_uw = $&column_share_uw"
echo "shared_share_uw = $&shared_share_uw"
echo "analog_power_uw = $&analog_power_uw"
.endc
