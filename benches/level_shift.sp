level_shift bench: ls_up on its real loads, ls_down into a cell input
.include $ROOT/ip/column.sp
.include $ROOT/benches/lib/pixel.sp
.include $ROOT/build/bench/column_rep.sp
.include $ROOT/benches/lib/az_release.sp
* row timing: auto-zero 120, pre-ramp, reset 32, window, reset 32
.param tc=8.333333333n
.param tpr={120*tc} tgap={tpr+pre_clk*tc} twin={tgap+32*tc} trst={twin+rwin_clk*tc} taz={trst+32*tc}

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vddd vddd 0 {vddl}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* vrst behind its specified source, decoupling and pad path
Vvrst vrst_s 0 1.2
Rvrst vrst_s vrst_c 100
Cdec vrst_e 0 10u
Resr vrst_c vrst_e 0.1
Rpath vrst_c vrst_l 2
Lpath vrst_l vrst 3n

* sequencer outputs through standard cells on vddl
Vrr rr_s 0 pwl(0 {vddl} {tpr} {vddl} {tpr+0.3n} 0 {tgap} 0 {tgap+0.3n} {vddl}
+ {twin} {vddl} {twin+0.3n} 0 {trst} 0 {trst+0.3n} {vddl})
Rrr rr_s rr_a 1k
Xbrr rst_l rr_a vddd 0 sg13g2_buf_1
Va1 a1_s 0 pwl(0 {vddl} {tpr+az1_clk*tc} {vddl} {tpr+az1_clk*tc+0.3n} 0 {taz} 0 {taz+0.3n} {vddl})
Ra1 a1_s a1_a 1k
Xba1 az1_l a1_a vddd 0 sg13g2_buf_1
Va2 a2_s 0 pwl(0 {vddl} {tpr+az2_clk*tc} {vddl} {tpr+az2_clk*tc+0.3n} 0 {taz} 0 {taz+0.3n} {vddl})
Ra2 a2_s a2_a 1k
Xba2 az2_l a2_a vddd 0 sg13g2_buf_1

* devices under test and their lines, 0.5 pF of wire each
Xls_rst rst_l ramp_rst vdd vddl 0 ls_up
Xls_az1 az1_l az1 vdd vddl 0 ls_up
Xls_az2 az2_l az2 vdd vddl 0 ls_up
Cw_rst ramp_rst 0 0.5p
Cw_az1 az1 0 0.5p
Cw_az2 az2 0 0.5p
Xramp ramp vrst ramp_rst vbp vbpc vdd 0 ramp

* live column and the other 255, pixels held in reset (column near 1.7 V)
Vfd fd_s 0 2.75
Rfd fd_s fd_n 20k
Vprst pix_rst 0 {vdd}
Vptx pix_tx 0 0
Xp col fd_n fd_n pix_rst pix_tx vdd 0 pixel
Xc col ramp out az1 az2 vbn vbnc vbt vb2 vdd vddl 0 column
Xi cin out vddd 0 sg13g2_buf_1
Xrp rcol fd_n fd_n pix_rst pix_tx vdd 0 pixel_rep mult=255
Xg rcol ramp rout az1 az2 vbn vbnc vbt vb2 vdd vddl 0 column_rep mult=255
* the replicas' 255 cell inputs, about 2 fF each
Crout rout 0 0.5p

.save v(vdd) v(vddl) v(rst_l) v(az1_l) v(az2_l) v(ramp_rst) v(az1) v(az2) v(xc.cmp_o) v(out) v(cin) v(rr_a)
.control
* the .param times again, inputs of the level shifter measurement
let tc = 8.333333333n
let tpr = 120*tc
let tgap = 188*tc
let twin = 220*tc
let trst = 316*tc
let taz = 348*tc
let tend = 378*tc
tran 0.1n $&tend 0 1n
.endc
.include $ROOT/benches/lib/level_shift_measure.sp
.end
