* each window's crossing and the comparator's A - B at its opening
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
set abs_a = ( xc1.xcmp.a xc2.xcmp.a xc3.xcmp.a xc4.xcmp.a xc5.xcmp.a xc6.xcmp.a xc7.xcmp.a xc8.xcmp.a )
set abs_b = ( xc1.xcmp.b xc2.xcmp.b xc3.xcmp.b xc4.xcmp.b xc5.xcmp.b xc6.xcmp.b xc7.xcmp.b xc8.xcmp.b )
let w_cross = vector(nw * nlive)
let w_ab = vector(nw * nlive)
let w_col = vector(nw * nlive)
let k = 0
while k lt nw
  let kk = k + 1
  let ta = t_w[k]
  let width = win_r
  if k ge m_cms
    let width = win_s
  end
  let i = 0
  foreach o $outs
    let ii = i + 1
    let j = k * nlive + i
    let tmp = -1
    meas tran tmp when v($o)=$&vth rise=1 td=$&ta
    let cross = -1
    if tmp gt ta
      let cross = (tmp - ta) / tclk
    end
    if cross gt width
      let cross = -1
    end
    let w_cross[j] = cross
    let an = -1
    meas tran an find v($abs_a[$&ii]) at=$&ta
    let bn = -1
    meas tran bn find v($abs_b[$&ii]) at=$&ta
    let ab_mv = 9999
    if an gt 0 and bn gt 0
      let ab_mv = (an - bn) * 1000
    end
    let w_ab[j] = ab_mv
    set cn = $cols[$&ii]
    let cv = -1
    meas tran cv find v($cn) at=$&ta
    let w_col[j] = cv
    echo "window $&kk column $&ii: cross = $&cross ab_mv = $&ab_mv col_v = $&cv"
    let i = i + 1
  end
  let k = k + 1
end
let window_crossings_ok = (vecmin(w_cross) gt 0) & (vecmax(w_ab) lt 9999) & (vecmin(w_col) gt 0) & (windows eq nw)
echo "window_crossings_ok = $&window_crossings_ok"
.endc
