channel_rows bench: two rows back to back at M = 2
.param m_log2 = 1
.param n_sig = 128
.param fdrst = 2.75
* first row, every FD step 45 mV
.param st1 = 45m st2 = 45m st3 = 45m st4 = 45m
.param rs1 = 45m rs2 = 45m rs3 = 45m rs4 = 45m rs5 = 45m rs6 = 45m rs7 = 45m rs8 = 45m
* second row at channel_m2's levels
.param st1_next = 0 st2_next = 15m st3_next = 30m st4_next = 45m
.param rs1_next = 0 rs2_next = 6m rs3_next = 12m rs4_next = 18m
.param rs5_next = 24m rs6_next = 30m rs7_next = 36m rs8_next = 42m
* time of the change, inside the second row's pixel reset (8.98-9.48 us)
.param t_next = 9.2u
.include $ROOT/benches/lib/row4x2.sp
* step control
.option xtrtol=7
.save v(pix_rst_a) v(xp1.fd) v(xp2.fd) v(xp3.fd) v(xp4.fd)
.control
* inputs of the row measurement
let m_cms = 2
let win_r = 96
let win_s = 128
let slope_a = 8
let slope_b = 120
let dark_col = 0
* two rows, the second done at about 17.9 us
tran 1n 18.2u
.endc
.include $ROOT/benches/lib/row4x2_read.sp
.include $ROOT/benches/lib/row_measure.sp
.control
* second row, whose windows follow the first row's 2M
let t_n = vector(nw)
let k = 0
while k lt nw
  let tmp = -1
  let kk = nw + k + 1
  meas tran tmp when v(win_a)=$&vth rise=$&kk
  let t_n[k] = tmp
  let k = k + 1
end
let windows_next = mean(t_n gt 0) * nw
let ta_r = t_n[0]
let tb_r = t_n[0] + win_r * tclk
let ta_s = t_n[m_cms]
let tb_s = t_n[m_cms] + win_s * tclk
let colr_next = vector(nlive)
let cols_next = vector(nlive)
let i = 0
foreach c $cols
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta_r to=$&tb_r
  let colr_next[i] = tmp
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta_s to=$&tb_s
  let cols_next[i] = tmp
  let i = i + 1
end
let tsa = ta_s + slope_a * tclk
let tsb = ta_s + slope_b * tclk
let va = -1
let vb = -1
meas tran va find v(ramp) at=$&tsa
meas tran vb find v(ramp) at=$&tsb
let vpc_next = (vb - va) / (slope_b - slope_a)
let code_next = res_next / m_cms
let expect_next = (colr_next - cols_next) / vpc_next
let err_next = code_next - expect_next
let code_error_next_lsb = vecmax(abs(err_next))

* FD 20 ns after each pixel reset and transfer, and before the second reset
let t_rst = -1
let t_rst_next = -1
let t_pre = -1
meas tran t_rst when v(pix_rst_a)=$&vth fall=1
meas tran t_rst_next when v(pix_rst_a)=$&vth fall=2
meas tran t_pre when v(pix_rst_a)=$&vth rise=2
let t_pre = t_pre - 1n
let t_tx = -1
let t_tx_next = -1
meas tran t_tx when v(pix_tx_a)=$&vth fall=1
meas tran t_tx_next when v(pix_tx_a)=$&vth fall=2
let t_tx = t_tx + 20n
let t_tx_next = t_tx_next + 20n
let t_rst = t_rst + 20n
let t_rst_next = t_rst_next + 20n
let fd_rst = vector(nlive)
let fd_rst_next = vector(nlive)
let fd_pre = vector(nlive)
let fd_tx = vector(nlive)
let fd_tx_next = vector(nlive)
let i = 0
foreach f xp1.fd xp2.fd xp3.fd xp4.fd
  let tmp = -1
  meas tran tmp find v($f) at=$&t_rst
  let fd_rst[i] = tmp
  let tmp = -1
  meas tran tmp find v($f) at=$&t_rst_next
  let fd_rst_next[i] = tmp
  let tmp = -1
  meas tran tmp find v($f) at=$&t_pre
  let fd_pre[i] = tmp
  let tmp = -1
  meas tran tmp find v($f) at=$&t_tx
  let fd_tx[i] = tmp
  let tmp = -1
  meas tran tmp find v($f) at=$&t_tx_next
  let fd_tx_next[i] = tmp
  let i = i + 1
end
let fd_reset_shift_mv = vecmax(abs(fd_rst_next - fd_rst)) * 1000

let i = 0
while i lt nlive
  let ii = i + 1
  let q1 = res_next[i]
  let c1 = code_next[i]
  let e1 = expect_next[i]
  let r1 = err_next[i]
  let s1 = (colr_next[i] - cols_next[i]) * 1000
  let g1 = (colr_next[i] - colr[i]) * 1000
  echo "second row column $&ii: res = $&q1 code = $&c1 expected = $&e1 error = $&r1 step_mv = $&s1 reset_level_change_mv = $&g1"
  let i = i + 1
end
let i = 0
while i lt nlive
  let ii = i + 1
  let f1 = fd_rst[i]
  let f2 = fd_pre[i]
  let f3 = fd_rst_next[i]
  let f4 = fd_tx[i]
  let f5 = fd_tx_next[i]
  echo "fd $&ii: first row reset = $&f1 V, transfer = $&f4 V; before second reset = $&f2 V; second row reset = $&f3 V, transfer = $&f5 V"
  let i = i + 1
end
if windows_next ne nw
  echo "second row: $&windows_next window openings seen, $&nw expected"
  let code_error_next_lsb = 9999
end
if vecmin(colr_next) lt 0
  echo "second row: a column's reset level could not be read"
  let code_error_next_lsb = 9999
end
if vecmin(cols_next) lt 0
  echo "second row: a column's signal level could not be read"
  let code_error_next_lsb = 9999
end
if t_rst_next lt 0
  echo "second row: no end of its pixel reset"
  let fd_reset_shift_mv = 9999
end
if vecmin(fd_rst) lt 0 or vecmin(fd_rst_next) lt 0 or vecmin(fd_pre) lt 0 or vecmin(fd_tx) lt 0 or vecmin(fd_tx_next) lt 0
  echo "fd: a level could not be read"
  let fd_reset_shift_mv = 9999
end
echo "windows_next = $&windows_next"
echo "code_error_next_lsb = $&code_error_next_lsb"
echo "fd_reset_shift_mv = $&fd_reset_shift_mv"
.endc
.end
