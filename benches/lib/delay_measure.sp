* delay measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
let vdh = v(vdd)[0] / 2
let vdt = v(vdd)[0] / 10
let vlh = v(vddl)[0] / 2
* figures of a missing edge or level print as 9999
let bad = 0

* trip reference: the ramp at the az2 release
let vaz2 = -1
meas tran vaz2 find v(ramp) when v(az2)=$&vdh fall=1
let vaz2o = -1
meas tran vaz2o find v(rampo) when v(az2)=$&vdh fall=1
if vaz2 lt 0
  let bad = 1
end
let d_lsb = (vaz2 - v(ramp)[0]) / lsb

* each level: delay on both ramps, recovery after ramp 1
let nlev = length(dcol)
let dl = vector(nlev)
let dl1 = vector(nlev)
let rec = vector(nlev)
let cx = vector(nlev)
let k = 0
foreach n $levels
  let lvl = vaz2 - dcol[k]
  let ti2 = -1
  let to2 = -1
  let ti1 = -1
  let to1 = -1
  let tb = -1
  let tl = -1
  meas tran ti2 when v(ramp)=$&lvl rise=1 td=$&t_r2
  meas tran to2 when v(lo$n)=$&vlh rise=1 td=$&t_r2
  meas tran ti1 when v(ramp)=$&lvl rise=1 td=$&t_r1
  meas tran to1 when v(lo$n)=$&vlh rise=1 td=$&t_r1
  meas tran tb when v(ramp)=$&lvl fall=1 td=$&t_f1
  meas tran tl when v(so$n)=$&vdt fall=1 td=$&t_f1
  if ti2 lt 0 | to2 lt 0 | ti1 lt 0 | to1 lt 0 | tb lt 0 | tl lt 0
    echo "delay measure: level $n, an edge was not found"
    let bad = 1
  end
  let dl[k] = to2 - ti2
  let cx[k] = (ti2 - t_open2) / tck
  let dl1[k] = to1 - ti1
  let rec[k] = tl - tb
  let tls = tl + 5n
  let mx = 0
  meas tran mx max v(so$n) from=$&tls to=$&t_end_rec
  if mx gt vdt + 0.01
    let rec[k] = 999n
  end
  let k = k + 1
end
if k ne nlev
  echo "delay measure: $&k levels listed, $&nlev column steps given"
  let bad = 1
end

* static trip level of the offset comparator
let vto = -1
meas tran vto find v(rampo) when v(loo)=$&vlh rise=1 td=$&t_o
if vto lt 0 | vaz2o lt 0
  let bad = 1
end
let off_mv = (vto - vaz2o) * 1e3

let dl = dl * 1e9
let dl1 = dl1 * 1e9
let rec = rec * 1e9
let spread_ns = vecmax(dl) - vecmin(dl)
let spread1_ns = vecmax(dl1) - vecmin(dl1)
let delay_raw_ns = mean(dl)
let delay_ns = delay_raw_ns - off_mv / slope_mv_ns
let recovery_ns = vecmax(rec)
if bad ne 0
  let cx = 0 * cx + 9999
  let spread_ns = 9999
  let spread1_ns = 9999
  let delay_ns = 9999
  let delay_raw_ns = 9999
  let recovery_ns = 9999
  let d_lsb = 9999
end
let k = 0
foreach n $levels
  let dk = dl[k]
  let sk = -dcol[k]
  let ck = cx[k]
  echo "delay_ns_k$n = $&dk"
  echo "step_v_k$n = $&sk"
  echo "cross_count_k$n = $&ck"
  let k = k + 1
end
echo "d_lsb = $&d_lsb"
echo "off_mv = $&off_mv"
echo "spread_ns = $&spread_ns"
echo "spread1_ns = $&spread1_ns"
echo "delay_ns = $&delay_ns"
echo "delay_raw_ns = $&delay_raw_ns"
echo "recovery_ns = $&recovery_ns"
.endc
