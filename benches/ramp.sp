ramp bench: linearity, current change, span top and reset
* signoff supplies the models, vdd, vddl and the cells

.param T = {1/120e6}
.param lsb = {1/1024}

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* device under test
Xramp ramp vrst_pin ramp_rst vbp vbpc vdd 0 ramp

* vrst at its worst allowed values
* reference behind its output impedance
.param rs_vrst = 100
Vref vref_src 0 1.2
Rs vref_src vrst_ext {rs_vrst}
* external decoupling at the pad
Cext vrst_ext cext_n 10u
Resr cext_n cext_l 0.1
Lesl cext_l 0 1n
* pad to switch
Lbond vrst_ext vbond 3n
Rpath vbond vrst_m 2
* ammeter on the current returned to vrst
Vm vrst_pin vrst_m 0

* ramp_rst (high = reset), az1 and az2 as the sequencer makes them, each through
* its ls_up driver onto 0.5 pF of line and the 256 columns' gates
* Drive them through the real drivers: ideal 1 ns edges behind 500 ohm put the
* live comparator's trip 0.37 count later than the channel's at tt.
Vddl vddl 0 {vddl}
Vrr rr_l 0 PWL(0 {vddl} {96*T} {vddl} {96*T+0.1n} 0
+ {164*T} 0 {164*T+0.1n} {vddl} {196*T} {vddl} {196*T+0.1n} 0
+ {292*T} 0 {292*T+0.1n} {vddl} {565*T} {vddl} {565*T+0.1n} 0
+ {1925*T} 0 {1925*T+0.1n} {vddl} {1957*T} {vddl} {1957*T+0.1n} 0
+ {3317*T} 0 {3317*T+0.1n} {vddl} {3349*T} {vddl} {3349*T+0.1n} 0
+ {3413*T} 0 {3413*T+0.1n} {vddl} {3445*T} {vddl} {3445*T+0.1n} 0)
Xlsr rr_l ramp_rst vdd vddl 0 ls_up
Cw_rst ramp_rst 0 0.5p
.include $ROOT/benches/lib/az_release.sp
Vaz1 az1l 0 PWL(0 {vddl} {(96+az1_clk)*T} {vddl} {(96+az1_clk)*T+0.1n} 0)
Xls1 az1l az1 vdd vddl 0 ls_up
Cw_az1 az1 0 0.5p
Vaz2 az2l 0 PWL(0 {vddl} {(96+az2_clk)*T} {vddl} {(96+az2_clk)*T+0.1n} 0)
Xls2 az2l az2 vdd vddl 0 ls_up
Cw_az2 az2 0 0.5p

* live column, falling 1.0 V at the transfer to trip at the span top
Vcl coll0 0 PWL(0 1.7 {325*T} 1.7 {325*T+100n} 0.7)
Rcl coll0 coll 1k
XL ramp coll outl az1 az2 vbt vb2 vdd 0 comparator
Cwl outl 0 2f
XLl outl az2 lsl vdd vddl 0 ls_down
Xil cmpl_a lsl vddl 0 sg13g2_buf_1

* the other 255 columns as one replica group
* The replicas step to 0.53 V at the transfer, so none trips in full ramp 1's
* span, and to 1.2 V after that span, so all 255 trip mid-span in full ramp 2.
Vcb colb0 0 PWL(0 1.7 {325*T} 1.7 {325*T+100n} 0.53 {1827*T} 0.53 {1827*T+100n} 1.2)
Rcb colb0 colb 1k
XB ramp colb outb az1 az2 vbt vb2 vdd 0 comparator_rep mult=255
Cwb outb 0 510f
XBl outb az2 lsb vdd vddl 0 ls_down_rep mult=255
Xib cmpb_a lsb vddl 0 sg13g2_buf_1 m=255
* Allow 1000 operating-point iterations: with the cells in, gmin and source
* stepping both fail at tt.
.option itl1=1000
.include $ROOT/build/bench/column_rep.sp

.save v(ramp) v(vrst_ext) i(vm) v(xramp.nc) v(vdd) v(vddl) v(outb) v(lsl)

.control
tran 1n 28.88u 0 2n
* inputs of the ramp measurement
let tck = 8.3333333333n
let lsb = 0.0009765625
* releases: pre-ramp, reset window, full ramps 1 and 2, the 64 and 32 ramps
let rel = vector(6)
let rel[0] = 96*tck
let rel[1] = 196*tck
let rel[2] = 565*tck
let rel[3] = 1957*tck
let rel[4] = 3349*tck
let rel[5] = 3445*tck
let rise = vector(2)
let rise[0] = 1925*tck
let rise[1] = 3317*tck
let t_reset_end = 292*tck
* the span top, about d + 1024 counts into a full ramp
let top_counts = 1084
.endc
.include $ROOT/benches/lib/ramp_measure.sp
.control
* waveform for the datasheet plots
wrdata ramp_wave.txt v(ramp) v(vrst_ext)
.endc
.end
