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
* input of the sink measurement: the source follower's current
let isf = -i(Vddp)
.endc
.include $ROOT/benches/lib/colsink_measure.sp
.end
