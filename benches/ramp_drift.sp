ramp_drift bench: the ramp's slope and start over the 16 full ramps of an M = 16 row
* signoff supplies the models, vdd, vddl and the cells

.param T = {1/120e6}

* row timing in clocks, an M = 16 row as rtl/sequencer.sv makes it
.include $ROOT/benches/lib/az_release.sp
.param m_cms = 16 n_sig = 1360
.param pre_len = {pre_clk} t_gap = 32 t_rwin = {rwin_clk}
* idle to the pre-ramp (clr, pix_rst, settle) and the last reset window to the
* first full ramp (gap, inv, pix_tx, settle)
.param t_lead = 181 t_turn = 273 t_tx = 33
.param t_pre = {t_lead*T}
.param t_r0 = {t_pre + (pre_len + t_gap)*T}
.param t_turn0 = {t_r0 + (m_cms*(t_rwin + t_gap) - t_gap)*T}
.param t_s0 = {t_turn0 + t_turn*T}
.param t_end = {t_s0 + (m_cms*(n_sig + t_gap) + 8)*T}

* supply and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 1u
Xbias iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* device under test
Xramp ramp vrst_pin ramp_rst vbp vbpc vdd 0 ramp

* vrst at its worst allowed values
.param rs_vrst = 100
Vref vref_src 0 1.2
Rs vref_src vrst_ext {rs_vrst}
Cext vrst_ext cext_n 10u
Resr cext_n cext_l 0.1
Lesl cext_l 0 1n
Lbond vrst_ext vbond 3n
Rpath vbond vrst_m 2
Vm vrst_pin vrst_m 0

* ramp_rst at logic level (high = reset): vddl less the pre-ramp, the reset
* windows and the full ramps, each a train of pulses
Vrr0 rr_l rr1 {vddl}
Vrr1 rr1 rr2 PULSE(0 {-vddl} {t_pre} 0.1n 0.1n {pre_len*T - 0.1n} {2*pre_len*T} 1)
Vrr2 rr2 rr3 PULSE(0 {-vddl} {t_r0} 0.1n 0.1n {t_rwin*T - 0.1n} {(t_rwin + t_gap)*T} {m_cms})
Vrr3 rr3 0 PULSE(0 {-vddl} {t_s0} 0.1n 0.1n {n_sig*T - 0.1n} {(n_sig + t_gap)*T} {m_cms})
Xlsr rr_l ramp_rst vdd vddl 0 ls_up
Cw_rst ramp_rst 0 0.5p
Vaz1 az1l 0 PWL(0 {vddl} {t_pre + az1_clk*T} {vddl} {t_pre + az1_clk*T + 0.1n} 0)
Xls1 az1l az1 vdd vddl 0 ls_up
Cw_az1 az1 0 0.5p
Vaz2 az2l 0 PWL(0 {vddl} {t_pre + az2_clk*T} {vddl} {t_pre + az2_clk*T + 0.1n} 0)
Xls2 az2l az2 vdd vddl 0 ls_up
Cw_az2 az2 0 0.5p

* column lines: reset level, then the signal level from the pixel transfer on
.param v_col = 1.7 t_col = {t_turn0 + t_tx*T}
.param step1 = 0.02 step2 = 0.5 step3 = 0.95
.param rstep1 = 0.1 rstep2 = 0.35 rstep3 = 0.6 rstep4 = 0.85

* live columns: dark, mid-scale and near full scale
Vc1 c1s 0 PWL(0 {v_col} {t_col} {v_col} {t_col + 100n} {v_col - step1})
Rc1 c1s col1 1k
XL1 ramp col1 out1 az1 az2 vbt vb2 vdd 0 comparator
Cw1 out1 0 2f
XD1 out1 az2 lsl1 vdd vddl 0 ls_down
XI1 cmp1_a lsl1 vddl 0 sg13g2_buf_1
Vc2 c2s 0 PWL(0 {v_col} {t_col} {v_col} {t_col + 100n} {v_col - step2})
Rc2 c2s col2 1k
XL2 ramp col2 out2 az1 az2 vbt vb2 vdd 0 comparator
Cw2 out2 0 2f
XD2 out2 az2 lsl2 vdd vddl 0 ls_down
XI2 cmp2_a lsl2 vddl 0 sg13g2_buf_1
Vc3 c3s 0 PWL(0 {v_col} {t_col} {v_col} {t_col + 100n} {v_col - step3})
Rc3 c3s col3 1k
XL3 ramp col3 out3 az1 az2 vbt vb2 vdd 0 comparator
Cw3 out3 0 2f
XD3 out3 az2 lsl3 vdd vddl 0 ls_down
XI3 cmp3_a lsl3 vddl 0 sg13g2_buf_1

* the other 253 columns as four replica groups spread over the swing
Vg1 g1s 0 PWL(0 {v_col} {t_col} {v_col} {t_col + 100n} {v_col - rstep1})
Rg1 g1s colg1 1k
XG1 ramp colg1 outg1 az1 az2 vbt vb2 vdd 0 comparator_rep mult=64
Cwg1 outg1 0 128f
XGD1 outg1 az2 lsg1 vdd vddl 0 ls_down_rep mult=64
XGI1 cmpg1 lsg1 vddl 0 sg13g2_buf_1 m=64
Vg2 g2s 0 PWL(0 {v_col} {t_col} {v_col} {t_col + 100n} {v_col - rstep2})
Rg2 g2s colg2 1k
XG2 ramp colg2 outg2 az1 az2 vbt vb2 vdd 0 comparator_rep mult=64
Cwg2 outg2 0 128f
XGD2 outg2 az2 lsg2 vdd vddl 0 ls_down_rep mult=64
XGI2 cmpg2 lsg2 vddl 0 sg13g2_buf_1 m=64
Vg3 g3s 0 PWL(0 {v_col} {t_col} {v_col} {t_col + 100n} {v_col - rstep3})
Rg3 g3s colg3 1k
XG3 ramp colg3 outg3 az1 az2 vbt vb2 vdd 0 comparator_rep mult=64
Cwg3 outg3 0 128f
XGD3 outg3 az2 lsg3 vdd vddl 0 ls_down_rep mult=64
XGI3 cmpg3 lsg3 vddl 0 sg13g2_buf_1 m=64
Vg4 g4s 0 PWL(0 {v_col} {t_col} {v_col} {t_col + 100n} {v_col - rstep4})
Rg4 g4s colg4 1k
XG4 ramp colg4 outg4 az1 az2 vbt vb2 vdd 0 comparator_rep mult=61
Cwg4 outg4 0 122f
XGD4 outg4 az2 lsg4 vdd vddl 0 ls_down_rep mult=61
XGI4 cmpg4 lsg4 vddl 0 sg13g2_buf_1 m=61
* 1000 operating-point iterations, as bench ramp needs with the cells in
.option itl1=1000
.include $ROOT/build/bench/column_rep.sp

.save v(ramp) v(rr_l) v(vrst_ext) i(vm) v(vbp) v(vbpc) v(vdd) v(vddl)
.save v(lsl1) v(lsl2) v(lsl3) v(xl1.a) v(xl1.b) v(xl2.a) v(xl2.b) v(xl3.a) v(xl3.b)

* steps of at most 2 ns: at 4 ns the step control lost ramp_rst's ls_up latch at
* a ramp's release (note "Ramp drift bench: time step too small at ff_hot")
.tran 1n {t_end} 0 2n

.control
run
* inputs of the drift measurement
let tck = 8.3333333333n
let lsb = 0.0009765625
let m_cms = 16
let slope_a = 64
let slope_b = 1088
let nlive = 3
set live = ( lsl1 lsl2 lsl3 )
set side_a = ( xl1.a xl2.a xl3.a )
set side_b = ( xl1.b xl2.b xl3.b )
.endc
.include $ROOT/benches/lib/ramp_drift_measure.sp
.end
