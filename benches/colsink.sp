colsink bench: sink current and saturation margin over the column swing
.include $ROOT/ip/column.sp
.include $ROOT/benches/lib/pixel.sp

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* the pixel on its own supply, whose current is the source follower's,
* FD swept through the reset gate
Vddp vddp 0 {vdd}
Vfd fd_s 0 2.75
Rfd fd_s fd_n 20k
Vrst pix_rst 0 {vdd}
Vtx pix_tx 0 0
Xp col fd_n fd_n pix_rst pix_tx vddp 0 pixel

* column in auto-zero, ramp at vrst
Vr ramp0 0 1.2
Rr ramp0 ramp 100
Vaz az0 0 {vdd}
Raz az0 az 500
Xc col ramp out az az vbn vbnc vbt vb2 vdd vddl 0 column
Xi cin out vddl 0 sg13g2_buf_1

.save v(col) v(fd_s) i(Vddp)
.control
* column from below the sink's knee to the top of the swing
dc Vfd 0.6 3.0 5m
let isf = -i(Vddp)
meas dc i_mid find isf when v(col)=1.2
meas dc i_low find isf when v(col)=0.6
meas dc s_low find v(fd_s) when v(col)=0.6
meas dc s_top find v(fd_s) when v(col)=1.8
meas dc i_max max isf from=$&s_low to=$&s_top
meas dc i_min min isf from=$&s_low to=$&s_top
* knee: 1% below the current at 0.6 V
let i_knee = 0.99*i_low
meas dc v_knee find v(col) when isf=$&i_knee rise=1
let sf_current_ua = i_mid*1e6
let current_change_pct = 100*(i_max - i_min)/i_mid
let knee_v = v_knee
let margin_v = 0.6 - knee_v
* col_top_v: FD at 3.0 V, the highest reset level that the reset gate passes
* at the lowest vdd
let col_top_v = v(col)[length(v(col)) - 1]
echo "sf_current_ua = $&sf_current_ua"
echo "current_change_pct = $&current_change_pct"
echo "knee_v = $&knee_v"
echo "margin_v = $&margin_v"
echo "col_top_v = $&col_top_v"
.endc
.end
