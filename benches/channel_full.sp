pier-slope channel_full: the whole channel on transistors at M = 1, full swing
* Bench of one row at M = 1 with the full signal window (n_sig = 1344) and pixel
* levels across the whole 1.0 V swing of the column line. Four live columns
* (pixel model, colsink, comparator core, ls_down, a standard-cell input) and the
* other 252 columns as eight replica groups that auto-zero and trip at levels
* spread over the swing, all on the shared bias, ramp and ls_up drivers; the
* sequencer and counters run live through d_cosim (Verilator).
* Figures: code_error_lsb (codes_full: res against the column line's measured
* step over the ramp's volts per count measured in this run across the span),
* analog_power_uw (power_analog: the live columns' analog supplies over the row,
* per column, plus the shared blocks' divided by 256), d_lsb, slope_v_per_ms.
.param m_log2 = 0
.param n_sig = 1344
.param fdrst = 2.75
* live pixels' FD steps: column steps of about 0.88 st less 16 mV (see the
* channel_m2 deck); the deck prints each column's step (at tt: -16.5, 311.7,
* 641.6 and 978.3 mV)
.param st1 = 0 st2 = 0.37 st3 = 0.74 st4 = 1.12
* replica groups spread over the swing, so the ramp sees trips all along it
.param rs1 = 0.05 rs2 = 0.2 rs3 = 0.35 rs4 = 0.5 rs5 = 0.65 rs6 = 0.8 rs7 = 0.95 rs8 = 1.1
.include $ROOT/benches/lib/row4.sp
* step control
* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol 7 puts
* back its default. The sign-off's reltol 1e-4 applies, because at 1e-3 the
* codes at tt moved by 1.5 LSB (notes/channel-tolerance-check.md).
.option xtrtol=7
.control
let m_cms = 1
let win_r = 64
let win_s = 1344
* slope over the span: from d (about 32 counts) to d + 1024 counts
let slope_a = 32
let slope_b = 1056
* the row: start at 60 ns, done about 1994 clocks after it (16.7 us)
tran 1n 16.9u
.endc
.include $ROOT/benches/lib/row4_read.sp
.include $ROOT/benches/lib/row_measure.sp
.control
* analog power: the live columns (pixels' source followers, sinks, comparators
* and ls_down) on vddc and vddlc, per column, plus the shared blocks (bias, ramp,
* ls_up drivers) on vdd and vddl divided by 256, averaged from start to done
let t0 = 60e-9
let t1 = -1
meas tran t1 when v(done_a)=$&vth rise=1
let tmp = -1
meas tran pc avg i(Vddc) from=$&t0 to=$&t1
meas tran plc avg i(Vddlc) from=$&t0 to=$&t1
meas tran ps avg i(Vdd) from=$&t0 to=$&t1
meas tran pls avg i(Vddl) from=$&t0 to=$&t1
let vd = v(vdd)[0]
let vl = v(vddl)[0]
let p_col = -(pc * vd + plc * vl) / nlive
let p_sh = -(ps * vd + pls * vl) / 256
let analog_power_uw = (p_col + p_sh) * 1e6
let p_col_uw = p_col * 1e6
let p_shared_uw = p_sh * 1e6
echo "column_share_uw = $&p_col_uw"
echo "shared_share_uw = $&p_shared_uw"
echo "analog_power_uw = $&analog_power_uw"
.endc
.end
