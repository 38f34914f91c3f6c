logic_demo: the row logic through d_cosim, M = 2, n_sig = 128

* levels and timing
.param vddl = 1.2
.param tclk = {1/120e6}
* first clock edge at the logic: 2 ns delay, half the 0.5 ns rise, 10 ps bridge
.param tc0 = 2.26n
.param s = 4
.param rw1 = {s + 281}
.param rw2 = {s + 409}
.param sw1 = {s + 778}
.param sw2 = {s + 938}
* time half a clock after edge e, and of a crossing that counts d in a window
* opened at edge b (a crossing between window clocks k-1 and k counts k)
.func th(e) {tc0 + (e + 0.5) * tclk}
.func tx(b, d) {th(b + d - 1)}
.param tedge = 0.5n

* the logic (d_cosim), pins MSB first
* The object path is taken from the working directory, so run the deck from the
* project root.
.model logic_n4 d_cosim simulation="build/cosim/channel_logic_n4.so" delay=10p
* m_log2 = 3'b001 (M = 2) and n_sig = 11'b000_1000_0000 (128)
alogic [ clk rst_n start lo lo hi  lo lo lo hi lo lo lo lo lo lo lo  cmp3 cmp2 cmp1 cmp0 ]
+ [ clr pix_rst pix_tx ramp_rst az1 az2 win inv done
+   r3_15 r3_14 r3_13 r3_12 r3_11 r3_10 r3_9 r3_8 r3_7 r3_6 r3_5 r3_4 r3_3 r3_2 r3_1 r3_0
+   r2_15 r2_14 r2_13 r2_12 r2_11 r2_10 r2_9 r2_8 r2_7 r2_6 r2_5 r2_4 r2_3 r2_2 r2_1 r2_0
+   r1_15 r1_14 r1_13 r1_12 r1_11 r1_10 r1_9 r1_8 r1_7 r1_6 r1_5 r1_4 r1_3 r1_2 r1_1 r1_0
+   r0_15 r0_14 r0_13 r0_12 r0_11 r0_10 r0_9 r0_8 r0_7 r0_6 r0_5 r0_4 r0_3 r0_2 r0_1 r0_0
+ ] logic_n4

* bench sources, 0/vddl through 1 kohm
* clock through 100 ohm
vclk clk_s 0 PULSE(0 {vddl} 2n {tedge} {tedge} {tclk/2 - tedge} {tclk})
rclk clk_s clk_a 100
* rst_n, and start taken at edge s = 4
vrst rst_s 0 PWL(0 0 20n 0 {20n + tedge} {vddl})
rrst rst_s rst_a 1k
vstart start_s 0 PWL(0 0 30n 0 {30n + tedge} {vddl} 40n {vddl} {40n + tedge} 0)
rstart start_s start_a 1k
* constant levels for m_log2 and n_sig
vhi hi_s 0 {vddl}
rhi hi_s hi_a 1k
vlo lo_s 0 0
rlo lo_s lo_a 1k
* comparators: each rises at its crossing and falls 8 clocks into the ramp
* reset after the window
vcmp0 cmp0_s 0 PWL(0 0
+ {tx(rw1, 40)} 0 {tx(rw1, 40) + tedge} {vddl}
+ {th(rw1 + 96 + 8)} {vddl} {th(rw1 + 96 + 8) + tedge} 0
+ {tx(rw2, 41)} 0 {tx(rw2, 41) + tedge} {vddl}
+ {th(rw2 + 96 + 8)} {vddl} {th(rw2 + 96 + 8) + tedge} 0
+ {tx(sw1, 90)} 0 {tx(sw1, 90) + tedge} {vddl}
+ {th(sw1 + 128 + 8)} {vddl} {th(sw1 + 128 + 8) + tedge} 0
+ {tx(sw2, 100)} 0 {tx(sw2, 100) + tedge} {vddl}
+ {th(sw2 + 128 + 8)} {vddl} {th(sw2 + 128 + 8) + tedge} 0)
rcmp0 cmp0_s cmp0_a 1k
vcmp1 cmp1_s 0 PWL(0 0
+ {tx(rw1, 35)} 0 {tx(rw1, 35) + tedge} {vddl}
+ {th(rw1 + 96 + 8)} {vddl} {th(rw1 + 96 + 8) + tedge} 0
+ {tx(rw2, 35)} 0 {tx(rw2, 35) + tedge} {vddl}
+ {th(rw2 + 96 + 8)} {vddl} {th(rw2 + 96 + 8) + tedge} 0
+ {tx(sw1, 36)} 0 {tx(sw1, 36) + tedge} {vddl}
+ {th(sw1 + 128 + 8)} {vddl} {th(sw1 + 128 + 8) + tedge} 0
+ {tx(sw2, 34)} 0 {tx(sw2, 34) + tedge} {vddl}
+ {th(sw2 + 128 + 8)} {vddl} {th(sw2 + 128 + 8) + tedge} 0)
rcmp1 cmp1_s cmp1_a 1k
vcmp2 cmp2_s 0 PWL(0 0
+ {tx(rw1, 50)} 0 {tx(rw1, 50) + tedge} {vddl}
+ {th(rw1 + 96 + 8)} {vddl} {th(rw1 + 96 + 8) + tedge} 0
+ {tx(rw2, 45)} 0 {tx(rw2, 45) + tedge} {vddl}
+ {th(rw2 + 96 + 8)} {vddl} {th(rw2 + 96 + 8) + tedge} 0)
rcmp2 cmp2_s cmp2_a 1k
* column 3 starts the first reset window high, as a comparator recovering
* from the previous ramp
vcmp3 cmp3_s 0 PWL(0 0
+ {th(rw1 - 4)} 0 {th(rw1 - 4) + tedge} {vddl}
+ {th(rw1 + 4)} {vddl} {th(rw1 + 4) + tedge} 0
+ {tx(rw1, 30)} 0 {tx(rw1, 30) + tedge} {vddl}
+ {th(rw1 + 96 + 8)} {vddl} {th(rw1 + 96 + 8) + tedge} 0
+ {tx(rw2, 60)} 0 {tx(rw2, 60) + tedge} {vddl}
+ {th(rw2 + 96 + 8)} {vddl} {th(rw2 + 96 + 8) + tedge} 0
+ {tx(sw1, 20)} 0 {tx(sw1, 20) + tedge} {vddl}
+ {th(sw1 + 128 + 8)} {vddl} {th(sw1 + 128 + 8) + tedge} 0
+ {tx(sw2, 10)} 0 {tx(sw2, 10) + tedge} {vddl}
+ {th(sw2 + 128 + 8)} {vddl} {th(sw2 + 128 + 8) + tedge} 0)
rcmp3 cmp3_s cmp3_a 1k

* bridges, with delays set (the default is 1 ns)
.model to_d adc_bridge in_low={vddl/2} in_high=0.6 rise_delay=10p fall_delay=10p
.model to_a dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.2n t_fall=0.2n
ain [ clk_a rst_a start_a hi_a lo_a cmp3_a cmp2_a cmp1_a cmp0_a ]
+ [ clk rst_n start hi lo cmp3 cmp2 cmp1 cmp0 ] to_d
aout [ clr pix_rst pix_tx ramp_rst az1 az2 win inv done ]
+ [ clr_a pix_rst_a pix_tx_a ramp_rst_a az1_a az2_a win_a inv_a done_a ] to_a
ares0 [ r0_15 r0_14 r0_13 r0_12 r0_11 r0_10 r0_9 r0_8 r0_7 r0_6 r0_5 r0_4 r0_3 r0_2 r0_1 r0_0 ]
+ [ r0_15_a r0_14_a r0_13_a r0_12_a r0_11_a r0_10_a r0_9_a r0_8_a r0_7_a r0_6_a r0_5_a r0_4_a r0_3_a r0_2_a r0_1_a r0_0_a ] to_a
ares1 [ r1_15 r1_14 r1_13 r1_12 r1_11 r1_10 r1_9 r1_8 r1_7 r1_6 r1_5 r1_4 r1_3 r1_2 r1_1 r1_0 ]
+ [ r1_15_a r1_14_a r1_13_a r1_12_a r1_11_a r1_10_a r1_9_a r1_8_a r1_7_a r1_6_a r1_5_a r1_4_a r1_3_a r1_2_a r1_1_a r1_0_a ] to_a
ares2 [ r2_15 r2_14 r2_13 r2_12 r2_11 r2_10 r2_9 r2_8 r2_7 r2_6 r2_5 r2_4 r2_3 r2_2 r2_1 r2_0 ]
+ [ r2_15_a r2_14_a r2_13_a r2_12_a r2_11_a r2_10_a r2_9_a r2_8_a r2_7_a r2_6_a r2_5_a r2_4_a r2_3_a r2_2_a r2_1_a r2_0_a ] to_a
ares3 [ r3_15 r3_14 r3_13 r3_12 r3_11 r3_10 r3_9 r3_8 r3_7 r3_6 r3_5 r3_4 r3_3 r3_2 r3_1 r3_0 ]
+ [ r3_15_a r3_14_a r3_13_a r3_12_a r3_11_a r3_10_a r3_9_a r3_8_a r3_7_a r3_6_a r3_5_a r3_4_a r3_3_a r3_2_a r3_1_a r3_0_a ] to_a
* control line loads, an estimated level shifter input each
cl_clr clr_a 0 10f
cl_pix_rst pix_rst_a 0 10f
cl_pix_tx pix_tx_a 0 10f
cl_ramp_rst ramp_rst_a 0 10f
cl_az1 az1_a 0 10f
cl_az2 az2_a 0 10f
cl_win win_a 0 10f
cl_inv inv_a 0 10f
cl_done done_a 0 10f

.save v(clk_a) v(clr_a) v(pix_rst_a) v(pix_tx_a) v(ramp_rst_a) v(az1_a) v(az2_a) v(win_a) v(inv_a) v(done_a)
.save v(r0_15_a) v(r0_14_a) v(r0_13_a) v(r0_12_a) v(r0_11_a) v(r0_10_a) v(r0_9_a) v(r0_8_a) v(r0_7_a) v(r0_6_a) v(r0_5_a) v(r0_4_a) v(r0_3_a) v(r0_2_a) v(r0_1_a) v(r0_0_a)
.save v(r1_15_a) v(r1_14_a) v(r1_13_a) v(r1_12_a) v(r1_11_a) v(r1_10_a) v(r1_9_a) v(r1_8_a) v(r1_7_a) v(r1_6_a) v(r1_5_a) v(r1_4_a) v(r1_3_a) v(r1_2_a) v(r1_1_a) v(r1_0_a)
.save v(r2_15_a) v(r2_14_a) v(r2_13_a) v(r2_12_a) v(r2_11_a) v(r2_10_a) v(r2_9_a) v(r2_8_a) v(r2_7_a) v(r2_6_a) v(r2_5_a) v(r2_4_a) v(r2_3_a) v(r2_2_a) v(r2_1_a) v(r2_0_a)
.save v(r3_15_a) v(r3_14_a) v(r3_13_a) v(r3_12_a) v(r3_11_a) v(r3_10_a) v(r3_9_a) v(r3_8_a) v(r3_7_a) v(r3_6_a) v(r3_5_a) v(r3_4_a) v(r3_3_a) v(r3_2_a) v(r3_1_a) v(r3_0_a)

.control
* the row ends at edge s + 1070 (about 8.92 us)
tran 0.5n 9.1u
* the .param values again, for the control language
let vddl = 1.2
let tclk = 1/120e6
let tc0 = 2.26e-9
let last = length(time) - 1
* Start every measure at -1, so that one that fails counts as an error: a
* failed measure keeps the old value, and a d_cosim that cannot load its
* object only warns.
let t_win1 = -1
let t_win2 = -1
let t_win3 = -1
let t_win4 = -1
let t_pre = -1
let t_az1 = -1
let t_az2 = -1
let t_inv = -1
let t_done = -1
* window openings and auto-zero releases, as clock-edge numbers
meas tran t_win1 when v(win_a)=0.6 rise=1
meas tran t_win2 when v(win_a)=0.6 rise=2
meas tran t_win3 when v(win_a)=0.6 rise=3
meas tran t_win4 when v(win_a)=0.6 rise=4
meas tran t_pre when v(ramp_rst_a)=0.6 fall=1
meas tran t_az1 when v(az1_a)=0.6 fall=1
meas tran t_az2 when v(az2_a)=0.6 fall=1
meas tran t_inv when v(inv_a)=0.6 rise=1
meas tran t_done when v(done_a)=0.6 rise=1
let e_win1 = floor((t_win1 - tc0) / tclk + 0.5)
let e_win2 = floor((t_win2 - tc0) / tclk + 0.5)
let e_win3 = floor((t_win3 - tc0) / tclk + 0.5)
let e_win4 = floor((t_win4 - tc0) / tclk + 0.5)
let e_pre = floor((t_pre - tc0) / tclk + 0.5)
let e_az1 = floor((t_az1 - t_pre) / tclk + 0.5)
let e_az2 = floor((t_az2 - t_pre) / tclk + 0.5)
let e_inv = floor((t_inv - tc0) / tclk + 0.5)
let e_done = floor((t_done - tc0) / tclk + 0.5)
echo "win_edges = $&e_win1 $&e_win2 $&e_win3 $&e_win4 (expected 285 413 782 942)"
echo "pre_ramp_edge = $&e_pre (expected 185); az1, az2 fall $&e_az1, $&e_az2 clocks into it (expected 48, 53)"
echo "inv_edge = $&e_inv (expected 541); done_edge = $&e_done (expected 1074)"
* res of each column: bits read at the end of the run, weighted, 16-bit signed
let u0 = 1*(v(r0_0_a)[last] gt vddl/2) + 2*(v(r0_1_a)[last] gt vddl/2) + 4*(v(r0_2_a)[last] gt vddl/2) + 8*(v(r0_3_a)[last] gt vddl/2) + 16*(v(r0_4_a)[last] gt vddl/2) + 32*(v(r0_5_a)[last] gt vddl/2) + 64*(v(r0_6_a)[last] gt vddl/2) + 128*(v(r0_7_a)[last] gt vddl/2) + 256*(v(r0_8_a)[last] gt vddl/2) + 512*(v(r0_9_a)[last] gt vddl/2) + 1024*(v(r0_10_a)[last] gt vddl/2) + 2048*(v(r0_11_a)[last] gt vddl/2) + 4096*(v(r0_12_a)[last] gt vddl/2) + 8192*(v(r0_13_a)[last] gt vddl/2) + 16384*(v(r0_14_a)[last] gt vddl/2) + 32768*(v(r0_15_a)[last] gt vddl/2)
let u1 = 1*(v(r1_0_a)[last] gt vddl/2) + 2*(v(r1_1_a)[last] gt vddl/2) + 4*(v(r1_2_a)[last] gt vddl/2) + 8*(v(r1_3_a)[last] gt vddl/2) + 16*(v(r1_4_a)[last] gt vddl/2) + 32*(v(r1_5_a)[last] gt vddl/2) + 64*(v(r1_6_a)[last] gt vddl/2) + 128*(v(r1_7_a)[last] gt vddl/2) + 256*(v(r1_8_a)[last] gt vddl/2) + 512*(v(r1_9_a)[last] gt vddl/2) + 1024*(v(r1_10_a)[last] gt vddl/2) + 2048*(v(r1_11_a)[last] gt vddl/2) + 4096*(v(r1_12_a)[last] gt vddl/2) + 8192*(v(r1_13_a)[last] gt vddl/2) + 16384*(v(r1_14_a)[last] gt vddl/2) + 32768*(v(r1_15_a)[last] gt vddl/2)
let u2 = 1*(v(r2_0_a)[last] gt vddl/2) + 2*(v(r2_1_a)[last] gt vddl/2) + 4*(v(r2_2_a)[last] gt vddl/2) + 8*(v(r2_3_a)[last] gt vddl/2) + 16*(v(r2_4_a)[last] gt vddl/2) + 32*(v(r2_5_a)[last] gt vddl/2) + 64*(v(r2_6_a)[last] gt vddl/2) + 128*(v(r2_7_a)[last] gt vddl/2) + 256*(v(r2_8_a)[last] gt vddl/2) + 512*(v(r2_9_a)[last] gt vddl/2) + 1024*(v(r2_10_a)[last] gt vddl/2) + 2048*(v(r2_11_a)[last] gt vddl/2) + 4096*(v(r2_12_a)[last] gt vddl/2) + 8192*(v(r2_13_a)[last] gt vddl/2) + 16384*(v(r2_14_a)[last] gt vddl/2) + 32768*(v(r2_15_a)[last] gt vddl/2)
let u3 = 1*(v(r3_0_a)[last] gt vddl/2) + 2*(v(r3_1_a)[last] gt vddl/2) + 4*(v(r3_2_a)[last] gt vddl/2) + 8*(v(r3_3_a)[last] gt vddl/2) + 16*(v(r3_4_a)[last] gt vddl/2) + 32*(v(r3_5_a)[last] gt vddl/2) + 64*(v(r3_6_a)[last] gt vddl/2) + 128*(v(r3_7_a)[last] gt vddl/2) + 256*(v(r3_8_a)[last] gt vddl/2) + 512*(v(r3_9_a)[last] gt vddl/2) + 1024*(v(r3_10_a)[last] gt vddl/2) + 2048*(v(r3_11_a)[last] gt vddl/2) + 4096*(v(r3_12_a)[last] gt vddl/2) + 8192*(v(r3_13_a)[last] gt vddl/2) + 16384*(v(r3_14_a)[last] gt vddl/2) + 32768*(v(r3_15_a)[last] gt vddl/2)

let res0 = u0 - 65536*(u0 gt 32767)
let res1 = u1 - 65536*(u1 gt 32767)
let res2 = u2 - 65536*(u2 gt 32767)
let res3 = u3 - 65536*(u3 gt 32767)
echo "res0 = $&res0 (expected 109)"
echo "res1 = $&res1 (expected 0)"
echo "res2 = $&res2 (expected 161)"
echo "res3 = $&res3 (expected -60)"
let errors = (res0 ne 109) + (res1 ne 0) + (res2 ne 161) + (res3 ne -60)
let errors = errors + (e_win1 ne 285) + (e_win2 ne 413) + (e_win3 ne 782) + (e_win4 ne 942)
let errors = errors + (e_az1 ne 48) + (e_az2 ne 53) + (e_inv ne 541) + (e_done ne 1074)
echo "demo_errors = $&errors"
.endc
.end
