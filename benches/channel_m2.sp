channel_m2 bench: the whole channel at M = 2
.param m_log2 = 1
.param n_sig = 128
* FD reset level, for a column line near 1.6-1.8 V at every corner
.param fdrst = 2.75
* Live pixels' FD steps. Their column steps are about 0.88 st less 15 mV,
* because the transfer gate's charge lands on FD while the reset gate's partly
* returns to its stiff level. Column 1 is a dark pixel raised by the whole
* 8 mV offset (-9.1 mV at FD), column 2 a dark pixel.
.param st1 = -9.1m st2 = 0 st3 = 22m st4 = 45m
* replica groups' FD steps, so they trip through the window
.param rs1 = 0 rs2 = 6m rs3 = 12m rs4 = 18m rs5 = 24m rs6 = 30m rs7 = 36m rs8 = 42m
.include $ROOT/benches/lib/row4.sp
* Put back trtol 7, which ngspice cuts to 1 for XSPICE devices. Keep the
* sign-off's reltol 1e-4: 1e-3 moves the codes at tt by 1.5 LSB.
.option xtrtol=7
.control
* inputs of the row measurement
let m_cms = 2
let win_r = 96
let win_s = 128
let slope_a = 8
let slope_b = 120
let dark_col = 1
* one row, done at about 9.0 us
tran 1n 9.2u
.endc
.include $ROOT/benches/lib/row4_read.sp
.include $ROOT/benches/lib/row_measure.sp
.end
