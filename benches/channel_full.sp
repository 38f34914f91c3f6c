channel_full bench: the whole channel at M = 1 over the full swing
.param m_log2 = 0
.param n_sig = 1360
.param fdrst = 2.75
* live pixels' FD steps, for column steps of about 0.88 st
.param st1 = 0 st2 = 0.37 st3 = 0.74 st4 = 1.12
* a fifth live pixel beyond full scale, for the power row: its comparator does
* not trip in the signal window, the state in which a column draws the most
.param st5 = 1.45
* replica groups' FD steps, so the ramp sees trips all along the swing
.param rs1 = 0.05 rs2 = 0.2 rs3 = 0.35 rs4 = 0.5 rs5 = 0.65 rs6 = 0.8 rs7 = 0.95 rs8 = 1.1
.include $ROOT/benches/lib/row5.sp
* Put back trtol 7, which ngspice cuts to 1 for XSPICE devices. Keep the
* sign-off's reltol 1e-4: 1e-3 moves the codes at tt by 1.5 LSB.
.option xtrtol=7
.control
* inputs of the row measurement
let m_cms = 1
let win_r = 96
let win_s = 1360
* slope over the span, from d to d + 1024 counts
let slope_a = 32
let slope_b = 1056
let dark_col = 0
* one row, done at about 16.8 us
tran 1n 17.6u
.endc
.include $ROOT/benches/lib/row5_read.sp
.control
* the row measurement reads the four converting columns
let res_beyond = res[4]
let res = res[0,3]
let nlive = 4
set cols = ( col1 col2 col3 col4 )
set outs = ( o1 o2 o3 o4 )
set beyond = ( col5 )
echo "beyond_res = $&res_beyond"
.endc
.include $ROOT/benches/lib/row_measure.sp
.control
let npow = 5
let t0 = 60e-9
.endc
.include $ROOT/benches/lib/column_power_measure.sp
.end
