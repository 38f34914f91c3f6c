* row measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
let tclk = 1/120e6
let vth = v(vddl)[0] / 2
* window openings, 2M when the logic ran
let nw = 2 * m_cms
let t_w = vector(nw)
let k = 0
while k lt nw
  let tmp = -1
  let kk = k + 1
  meas tran tmp when v(win_a)=$&vth rise=$&kk
  let t_w[k] = tmp
  let k = k + 1
end
let windows = mean(t_w gt 0) * nw
* column line levels, means over the first reset and first signal windows
let ta_r = t_w[0]
let tb_r = t_w[0] + win_r * tclk
let ta_s = t_w[m_cms]
let tb_s = t_w[m_cms] + win_s * tclk
let colr = vector(nlive)
let cols = vector(nlive)
let tcr = vector(nlive)
let i = 0
foreach c $cols
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta_r to=$&tb_r
  let colr[i] = tmp
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta_s to=$&tb_s
  let cols[i] = tmp
  let i = i + 1
end
* trip reference: first level-shifter edge after the first reset window opens
let i = 0
foreach o $outs
  let tmp = -1
  meas tran tmp when v($o)=$&vth rise=1 td=$&ta_r
  let tcr[i] = tmp
  let i = i + 1
end
let d_cnt = (tcr - ta_r) / tclk
let d_lsb = mean(d_cnt)
* signal crossing: first level-shifter edge after the first signal window opens
let tcs = vector(nlive)
let i = 0
foreach o $outs
  let tmp = -1
  meas tran tmp when v($o)=$&vth rise=1 td=$&ta_s
  let tcs[i] = tmp
  let i = i + 1
end
let s_cnt = (tcs - ta_s) / tclk
* ramp slope in the first signal window, volts per count
let tsa = ta_s + slope_a * tclk
let tsb = ta_s + slope_b * tclk
let va = -1
let vb = -1
meas tran va find v(ramp) at=$&tsa
meas tran vb find v(ramp) at=$&tsb
let vpc = (vb - va) / (slope_b - slope_a)
let slope_v_per_ms = vpc / tclk * 1e-3
* each column's code against its measured step over the volts per count
let code = res / m_cms
let expect = (colr - cols) / vpc
let err = code - expect
let code_error_lsb = vecmax(abs(err))
let i = 0
while i lt nlive
  let ii = i + 1
  let c1 = code[i]
  let e1 = expect[i]
  let r1 = err[i]
  let d1 = d_cnt[i]
  let q1 = res[i]
  let s1 = (colr[i] - cols[i]) * 1000
  let x1 = s_cnt[i]
  let level = vector(2)
  let level[0] = colr[i]
  let level[1] = cols[i]
  * Print the levels to the microvolt: echo keeps six digits, which would
  * round them to 10 uV, about a hundredth of a count.
  let j = 0
  while j lt 2
    let uv = floor(level[j] * 1e6 + 0.5)
    let whole = floor(uv / 1e6)
    let part = uv - whole * 1e6
    set digits = "$&part"
    let p = 100000
    while p gt part and p gt 1
      set digits = "0$digits"
      let p = p / 10
    end
    set digits = ".$digits"
    if level[j] lt 0
      set digits = ""
      let whole = level[j]
    end
    if j eq 0
      set colr_text = "$&whole$digits"
    else
      set cols_text = "$&whole$digits"
    end
    let j = j + 1
  end
  echo "column $&ii: res = $&q1 code = $&c1 expected = $&e1 error = $&r1 d = $&d1 step_mv = $&s1 cross_s = $&x1 colr_v = $colr_text cols_v = $cols_text"
  let i = i + 1
end
if windows ne nw
  echo "row measurement: $&windows window openings seen, $&nw expected: the logic did not run"
  let code_error_lsb = 9999
end
* a column whose output never rose after the first reset window opened, or a
* level that could not be averaged, leaves its value at -1: no figure
if vecmin(tcr) lt 0
  echo "row measurement: a column's output never rose after the first reset window"
  let code_error_lsb = 9999
  let d_lsb = 9999
end
let i = 0
while i lt nlive
  if tcs[i] lt ta_s or tcs[i] gt tb_s
    let ii = i + 1
    echo "row measurement: column $&ii's output did not rise in the first signal window"
    let code_error_lsb = 9999
  end
  let i = i + 1
end
if vecmin(colr) lt 0
  echo "row measurement: a column's reset level could not be read"
  let code_error_lsb = 9999
end
if vecmin(cols) lt 0
  echo "row measurement: a column's signal level could not be read"
  let code_error_lsb = 9999
end
* The dark column (dark_col, counted from 1; 0 for none) holds a dark pixel
* raised by the whole offset. Its result is judged unquantized, the signal less
* the reset crossing in counts, because one count of quantization is twice the
* limit.
if dark_col gt 0
  let j = dark_col - 1
  let dark_error_lsb = abs((s_cnt[j] - d_cnt[j]) - expect[j])
  let dark_code_error_lsb = abs(err[j])
  let dark_room_counts = s_cnt[j]
  if code_error_lsb gt 9998
    let dark_error_lsb = 9999
    let dark_code_error_lsb = 9999
    let dark_room_counts = -9999
  end
  echo "dark_error_lsb = $&dark_error_lsb"
  echo "dark_code_error_lsb = $&dark_code_error_lsb"
  echo "dark_room_counts = $&dark_room_counts"
end
echo "windows = $&windows"
echo "slope_v_per_ms = $&slope_v_per_ms"
echo "d_lsb = $&d_lsb"
echo "code_error_lsb = $&code_error_lsb"
.endc
