* column sink measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* The deck sweeps fd_s and gives isf, the source follower's current. A column
* that misses 0.6, 1.2 or 1.8 V, or a current with no knee, prints 9999, and
* margin_v -9999 so that it fails its minimum.
foreach name i_mid i_low i_top s_low s_top i_max i_min v_knee
  let $name = -1
end
meas dc i_mid find isf when v(col)=1.2
meas dc i_low find isf when v(col)=0.6
meas dc i_top find isf when v(col)=1.8
meas dc s_low find v(fd_s) when v(col)=0.6
meas dc s_top find v(fd_s) when v(col)=1.8
meas dc i_max max isf from=$&s_low to=$&s_top
meas dc i_min min isf from=$&s_low to=$&s_top

* Add the currents at the range's two ends: max and min take only the sweep
* points inside it, and leave out a point at an end that falls outside in rounding.
let i_high = max(i_max, max(i_low, i_top))
let i_least = min(i_min, min(i_low, i_top))

* knee: 1% below the current at 0.6 V
let i_knee = 0.99*i_low
meas dc v_knee find v(col) when isf=$&i_knee rise=1
let sf_current_ua = i_mid*1e6
let current_change_pct = 100*(i_high - i_least)/i_mid
let knee_v = v_knee
let margin_v = 0.6 - knee_v

* col_top_v: FD at the sweep's end, the highest reset level that the reset gate
* passes at the lowest vdd
let col_top_v = v(col)[length(v(col)) - 1]
if i_mid le 0 | i_low le 0 | i_top le 0 | s_low lt 0 | s_top lt 0 | i_max le 0 | i_min le 0 | v_knee lt 0
  echo "colsink measure: the column misses a level or the current has no knee"
  let sf_current_ua = 9999
  let current_change_pct = 9999
  let knee_v = 9999
  let margin_v = -9999
  let col_top_v = 9999
end
echo "sf_current_ua = $&sf_current_ua"
echo "current_change_pct = $&current_change_pct"
echo "knee_v = $&knee_v"
echo "margin_v = $&margin_v"
echo "col_top_v = $&col_top_v"
.endc
