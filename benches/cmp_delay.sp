cmp_delay bench: decision delay, its spread, recovery and stage2's time constant
.param tc=8.333333333n lsb=0.9765625m vrst=1.2 vcr=1.7
* row timing, as the sequencer makes it
.include $ROOT/benches/lib/az_release.sp
.param tpr={120*tc} taz1={tpr+az1_clk*tc} taz2={tpr+az2_clk*tc} tpe={tpr+pre_clk*tc}
.param t1={tpe+32*tc} t1e={t1+rwin_clk*tc} ttx={t1e+32*tc} t2={ttx+240*tc}
.param t2e={t2+1360*tc} t3={t2e+32*tc} t3e={t3+1120*tc} tend={t3e+32*tc}
.param tf=40n tff=60n

* Lower gmin for the transient: at 1e-12 S it leaks the floating summing nodes
* of the columns that wait long below their trip, and the device models carry
* the real leakage. The .ac restores it.
.option gmin=1e-15

* bias and ls_down are not cells of the drawn comparator's configuration
.include $ROOT/ip/bias.sp
.include $ROOT/ip/ls_down.sp

* supplies and bias
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* shared ramp: pre-ramp, reset ramp, full n_sig ramp, measured ramp
Vr ramp0 0 pwl(0 {vrst} {tpr} {vrst} {tpe} {vrst+pre_clk*lsb} {tpe+tf} {vrst}
+ {t1} {vrst} {t1e} {vrst+rwin_clk*lsb} {t1e+tf} {vrst}
+ {t2} {vrst} {t2e} {vrst+1360*lsb} {t2e+tff} {vrst}
+ {t3} {vrst} {t3e} {vrst+1120*lsb} {t3e+tff} {vrst})
Rr ramp0 ramp 100

* control lines from ls_up, 1 ns edges
Vaz1 az10 0 pwl(0 {vdd} {taz1} {vdd} {taz1+1n} 0)
Raz1 az10 az1 500
Vaz2 az20 0 pwl(0 {vdd} {taz2} {vdd} {taz2+1n} 0)
Raz2 az20 az2 500

* one column per level, each loaded as in the column, from the darkest
* crossing (k1: a dark level 22 mV above reset, an 8 mV offset and 1 mV of
* noise, about 21 counts into the window) to full scale (k8)
Vc1 c10 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(0.031)})
Rc1 c10 c1 1k
X1 ramp c1 so1 az1 az2 vbt vb2 vdd 0 comparator
Cw1 so1 0 2f
XL1 so1 az2 lo1 vdd vddl 0 ls_down
XI1 lb1 lo1 vddl 0 sg13g2_buf_1
Vc2 c20 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(0.020)})
Rc2 c20 c2 1k
X2 ramp c2 so2 az1 az2 vbt vb2 vdd 0 comparator
Cw2 so2 0 2f
XL2 so2 az2 lo2 vdd vddl 0 ls_down
XI2 lb2 lo2 vddl 0 sg13g2_buf_1
Vc3 c30 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(0.0078125)})
Rc3 c30 c3 1k
X3 ramp c3 so3 az1 az2 vbt vb2 vdd 0 comparator
Cw3 so3 0 2f
XL3 so3 az2 lo3 vdd vddl 0 ls_down
XI3 lb3 lo3 vddl 0 sg13g2_buf_1
Vc4 c40 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.2)})
Rc4 c40 c4 1k
X4 ramp c4 so4 az1 az2 vbt vb2 vdd 0 comparator
Cw4 so4 0 2f
XL4 so4 az2 lo4 vdd vddl 0 ls_down
XI4 lb4 lo4 vddl 0 sg13g2_buf_1
Vc5 c50 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.4)})
Rc5 c50 c5 1k
X5 ramp c5 so5 az1 az2 vbt vb2 vdd 0 comparator
Cw5 so5 0 2f
XL5 so5 az2 lo5 vdd vddl 0 ls_down
XI5 lb5 lo5 vddl 0 sg13g2_buf_1
Vc6 c60 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.6)})
Rc6 c60 c6 1k
X6 ramp c6 so6 az1 az2 vbt vb2 vdd 0 comparator
Cw6 so6 0 2f
XL6 so6 az2 lo6 vdd vddl 0 ls_down
XI6 lb6 lo6 vddl 0 sg13g2_buf_1
Vc7 c70 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.8)})
Rc7 c70 c7 1k
X7 ramp c7 so7 az1 az2 vbt vb2 vdd 0 comparator
Cw7 so7 0 2f
XL7 so7 az2 lo7 vdd vddl 0 ls_down
XI7 lb7 lo7 vddl 0 sg13g2_buf_1
Vc8 c80 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-1.0)})
Rc8 c80 c8 1k
X8 ramp c8 so8 az1 az2 vbt vb2 vdd 0 comparator
Cw8 so8 0 2f
XL8 so8 az2 lo8 vdd vddl 0 ls_down
XI8 lb8 lo8 vddl 0 sg13g2_buf_1

* offset comparator: after the pre-ramp, 40 LSB at the real slope, then 32 LSB
* at 1/32 of it
.param tob={t1+40*tc} toc={tob+1024*tc}
Vro rampo0 0 pwl(0 {vrst} {tpr} {vrst} {tpe} {vrst+pre_clk*lsb} {tpe+tf} {vrst}
+ {t1} {vrst} {tob} {vrst+40*lsb} {toc} {vrst+72*lsb} {toc+tf} {vrst})
Rro rampo0 rampo 100
Vco colo0 0 {vcr}
Rco colo0 colo 1k
XO rampo colo soo az1 az2 vbt vb2 vdd 0 comparator
Cwo soo 0 2f
XLO soo az2 loo vdd vddl 0 ls_down
XIO lbo loo vddl 0 sg13g2_buf_1

* ac comparator, held at its trip point with both loops open at ac
Vra rampa0 0 dc {vrst} ac 1
Rra rampa0 rampa 100
Vca cola 0 dc {vcr}
XA rampa cola soa 0 0 vbt vb2 vdd 0 comparator
Cwa soa 0 2f
XLA soa 0 loa vdd vddl 0 ls_down
XIA lba loa vddl 0 sg13g2_buf_1
* Close the loops at the auto-zero levels through inductors, 1 pH in the
* transient and 1e12 H in the .ac. 1e12 H can stop the transient at its first
* step, and a 1 TOhm resistor would let junction leakage move the operating
* point.
La1 xa.pout xa.a 1e-12
La2 xa.b xa.xpre.ob 1e-12
La3 soa xa.xst2.g 1e-12

.save v(vdd) v(vddl) v(ramp) v(az2) v(rampo) v(loo) v(soa) v(xa.pout) v(xa.a) v(so1) v(lo1) v(so2) v(lo2) v(so3) v(lo3) v(so4) v(lo4) v(so5) v(lo5) v(so6) v(lo6) v(so7) v(lo7) v(so8) v(lo8)
.control
tran 0.2n 26058n 0 2n
* inputs of the delay measurement
let lsb = 0.9765625m
let slope_mv_ns = 0.1171875
let tck = 8.333333333n
let t_r1 = 4895n
let t_f1 = 16232.333n
let t_r2 = 16495n
let t_open2 = 16500n
let t_end_rec = 16533.333n
let t_o = 1833.333n
let dcol = vector(8)
let dcol[0] = 0.031
let dcol[1] = 0.020
let dcol[2] = 0.0078125
let dcol[3] = -0.2
let dcol[4] = -0.4
let dcol[5] = -0.6
let dcol[6] = -0.8
let dcol[7] = -1.0
set levels = ( 1 2 3 4 5 6 7 8 )
.endc
.include $ROOT/benches/lib/delay_measure.sp
.control
* waves for the datasheet plots
wrdata cmp_wave.txt v(ramp) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(lo8)

* time constants at the trip point
option gmin=1e-12
alter La1 = 1e12
alter La2 = 1e12
alter La3 = 1e12
ac dec 50 10k 1g
let g2 = mag(v(soa)/v(xa.pout))
let gp = mag(v(xa.pout)/v(xa.a))
let g2h = g2[0]/sqrt(2)
let gph = gp[0]/sqrt(2)
let f2 = -1
let fp = -1
meas ac f2 when g2=$&g2h fall=1
meas ac fp when gp=$&gph fall=1
let tau_ns = 1e9/(2*pi*f2)
let tau_pre_ns = 1e9/(2*pi*fp)
if f2 lt 0 | fp lt 0
  let tau_ns = 9999
  let tau_pre_ns = 9999
end
let gain_stage2 = g2[0]
let gain_preamp = gp[0]
let alpha_ramp = mag(v(xa.a)[0])
echo "tau_ns = $&tau_ns"
echo "tau_pre_ns = $&tau_pre_ns"
echo "gain_stage2 = $&gain_stage2"
echo "gain_preamp = $&gain_preamp"
echo "alpha_ramp = $&alpha_ramp"
.endc
.end
