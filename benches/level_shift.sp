level_shift bench: ls_up on its real loads, ls_down into a cell input
.include $ROOT/ip/column.sp
.include $ROOT/benches/lib/pixel.sp
.include $ROOT/build/bench/column_rep.sp
.include $ROOT/benches/lib/az_release.sp
* row timing: auto-zero 120, pre-ramp 40, reset 32, window 64, reset 32
.param tc=8.333333333n
.param tpr={120*tc} tgap={tpr+40*tc} twin={tgap+32*tc} trst={twin+64*tc} taz={trst+32*tc}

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

.save v(vdd) v(vddl) v(rst_l) v(az1_l) v(az2_l) v(ramp_rst) v(az1) v(az2) v(xc.cmp_o) v(out)
.control
* the .param times again, for the measurements
let tc = 8.333333333n
let tpr = 120*tc
let twin = 192*tc
let trst = 256*tc
let taz = 288*tc
let tend = 318*tc
tran 0.1n $&tend 0 1n
meas tran vd find v(vdd) at=1n
meas tran vl find v(vddl) at=1n
let uh = vd/2
let u1 = vd/10
let u9 = 0.9*vd
let lh = vl/2
let l1 = vl/10
let l9 = 0.9*vl

* ls_up: delay (50% to 50%) and 10-90% edge of every line, falls then rises
meas tran ri_f when v(rst_l)=$&lh fall=1
meas tran ro_f when v(ramp_rst)=$&uh fall=1
meas tran re_f9 when v(ramp_rst)=$&u9 fall=1
meas tran re_f1 when v(ramp_rst)=$&u1 fall=1
meas tran ri_r when v(rst_l)=$&lh rise=1
meas tran ro_r when v(ramp_rst)=$&uh rise=1
meas tran re_r1 when v(ramp_rst)=$&u1 rise=1
meas tran re_r9 when v(ramp_rst)=$&u9 rise=1
meas tran ai_f when v(az1_l)=$&lh fall=1
meas tran ao_f when v(az1)=$&uh fall=1
meas tran ae_f9 when v(az1)=$&u9 fall=1
meas tran ae_f1 when v(az1)=$&u1 fall=1
meas tran ai_r when v(az1_l)=$&lh rise=1
meas tran ao_r when v(az1)=$&uh rise=1
meas tran ae_r1 when v(az1)=$&u1 rise=1
meas tran ae_r9 when v(az1)=$&u9 rise=1
meas tran bi_f when v(az2_l)=$&lh fall=1
meas tran bo_f when v(az2)=$&uh fall=1
meas tran be_f9 when v(az2)=$&u9 fall=1
meas tran be_f1 when v(az2)=$&u1 fall=1
meas tran bi_r when v(az2_l)=$&lh rise=1
meas tran bo_r when v(az2)=$&uh rise=1
meas tran be_r1 when v(az2)=$&u1 rise=1
meas tran be_r9 when v(az2)=$&u9 rise=1
let up_delay_rst_ns = 1e9*max(ro_f - ri_f, ro_r - ri_r)
let up_edge_rst_ns = 1e9*max(re_f1 - re_f9, re_r9 - re_r1)
let up_delay_az1_ns = 1e9*max(ao_f - ai_f, ao_r - ai_r)
let up_edge_az1_ns = 1e9*max(ae_f1 - ae_f9, ae_r9 - ae_r1)
let up_delay_az2_ns = 1e9*max(bo_f - bi_f, bo_r - bi_r)
let up_edge_az2_ns = 1e9*max(be_f1 - be_f9, be_r9 - be_r1)
let up_delay_ns = max(up_delay_rst_ns, max(up_delay_az1_ns, up_delay_az2_ns))
let up_edge_ns = max(up_edge_rst_ns, max(up_edge_az1_ns, up_edge_az2_ns))

* levels: high just before the first fall, low at the pre-ramp's end
* (ramp_rst) and just before the window (az1, az2)
let th = tpr - 1n
let trl = 160*tc - 1n
let tlo = twin - 1n
meas tran rh find v(ramp_rst) at=$&th
meas tran ah find v(az1) at=$&th
meas tran bh find v(az2) at=$&th
meas tran rl find v(ramp_rst) at=$&trl
meas tran al find v(az1) at=$&tlo
meas tran bl find v(az2) at=$&tlo
let up_high_v = vd - min(rh, min(ah, bh))
let up_low_v = max(rl, max(al, bl))

* ls_down: 10-90% edges of the trip and of the fall at the ramp's reset
let tw = twin
meas tran ci_r when v(xc.cmp_o)=$&uh rise=1 td=$&tw
meas tran ce_r1 when v(out)=$&l1 rise=1 td=$&tw
meas tran ce_r9 when v(out)=$&l9 rise=1 td=$&tw
let tr = trst
meas tran ce_f9 when v(out)=$&l9 fall=1 td=$&tr
meas tran ce_f1 when v(out)=$&l1 fall=1 td=$&tr
let down_edge_ns = 1e9*max(ce_r9 - ce_r1, ce_f1 - ce_f9)
let trip_counts = (ci_r - twin)/tc
let tdh = trst - 1n
let tdl = taz - 1n
meas tran dh find v(out) at=$&tdh
meas tran dl find v(out) at=$&tdl
let down_high_v = vl - dh
let down_low_v = dl

echo "up_delay_rst_ns = $&up_delay_rst_ns"
echo "up_edge_rst_ns = $&up_edge_rst_ns"
echo "up_delay_az1_ns = $&up_delay_az1_ns"
echo "up_edge_az1_ns = $&up_edge_az1_ns"
echo "up_delay_az2_ns = $&up_delay_az2_ns"
echo "up_edge_az2_ns = $&up_edge_az2_ns"
echo "up_delay_ns = $&up_delay_ns"
echo "up_edge_ns = $&up_edge_ns"
echo "up_high_v = $&up_high_v"
echo "up_low_v = $&up_low_v"
echo "trip_counts = $&trip_counts"
echo "down_edge_ns = $&down_edge_ns"
echo "down_high_v = $&down_high_v"
echo "down_low_v = $&down_low_v"
.endc
.end
