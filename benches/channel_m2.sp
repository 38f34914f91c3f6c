pier-slope channel_m2: the whole channel on transistors at M = 2, counter live
* Bench of the row at M = 2 with 64-count reset and 128-count signal windows
* (n_sig = 128), so the pixel steps stay <= 50 mV on the column line. Four live
* columns (pixel model, colsink, comparator core, ls_down, a standard-cell input)
* and the other 252 columns as eight replica groups that auto-zero and trip at
* their own pixel levels, all on the shared bias, ramp and ls_up drivers; the
* sequencer and counters run live through d_cosim (Verilator).
* Figures: code_error_lsb (codes_m2: res / M against the column line's measured
* step over the ramp's volts per count measured in this run), d_lsb (the
* measured trip reference), slope_v_per_ms, windows.
.param m_log2 = 1
.param n_sig = 128
* FD reset level: the column line sits near 1.6-1.8 V at every corner
.param fdrst = 2.75
* live pixels' FD steps: column steps of about 0.88 st less 15 mV, because the
* transfer gate's charge lands on FD (its level is behind 20 kohm) while the
* reset gate's partly returns to its stiff level; the deck prints each
* column's step (step_mv): -15.0 to 24.8 mV at tt, -15.4 to 22.2 mV at ss_cold
.param st1 = 0 st2 = 15m st3 = 30m st4 = 45m
* replica groups spread over the same range, so they trip through the window
.param rs1 = 0 rs2 = 6m rs3 = 12m rs4 = 18m rs5 = 24m rs6 = 30m rs7 = 36m rs8 = 42m
.include $ROOT/benches/lib/row4.sp
* step control
* ngspice cuts trtol to 1 when XSPICE devices are present, and xtrtol 7 puts
* back its default. The sign-off's reltol 1e-4 applies, because at 1e-3 the
* codes at tt moved by 1.5 LSB (notes/channel-tolerance-check.md).
.option xtrtol=7
.control
let m_cms = 2
let win_r = 64
let win_s = 128
let slope_a = 8
let slope_b = 120
* the row: start at 60 ns, done at about 982 clocks after it (8.2 us)
tran 1n 8.45u
.endc
.include $ROOT/benches/lib/row4_read.sp
.include $ROOT/benches/lib/row_measure.sp
.end
