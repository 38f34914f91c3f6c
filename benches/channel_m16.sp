channel_m16 bench: the whole channel at M = 16 over the full swing
.param m_log2 = 4
.param n_sig = 1360
.param fdrst = 2.75
* live pixels' FD steps, as channel_full
.param st1 = 0 st2 = 0.37 st3 = 0.74 st4 = 1.12
* replica groups' FD steps, as channel_full
.param rs1 = 0.05 rs2 = 0.2 rs3 = 0.35 rs4 = 0.5 rs5 = 0.65 rs6 = 0.8 rs7 = 0.95 rs8 = 1.1
.include $ROOT/benches/lib/row4.sp
* trtol 7 and reltol 1e-4, as channel_full
.option xtrtol=7
.save v(xc1.xcmp.a) v(xc1.xcmp.b) v(xc2.xcmp.a) v(xc2.xcmp.b)
.save v(xc3.xcmp.a) v(xc3.xcmp.b) v(xc4.xcmp.a) v(xc4.xcmp.b)
.control
* inputs of the row measurement
let m_cms = 16
let win_r = 96
let win_s = 1360
let slope_a = 32
let slope_b = 1056
let dark_col = 0
* one row, done at about 206.8 us
tran 1n 208.2u
.endc
.include $ROOT/benches/lib/row4_read.sp
.include $ROOT/benches/lib/row_measure.sp
.include $ROOT/benches/lib/window_crossings.sp
.include $ROOT/benches/lib/agreement_levels.sp
.end
