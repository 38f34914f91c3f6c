* pier-slope bench cmp_delay: decision delay, its spread over the pixel range,
* recovery after a full-height ramp, and stage2's time constant
* Six comparators share one ramp (bench PWL through 100 Ohm, real slope and
* resets); each has its own column source (1 kOhm) that steps at the pixel
* transfer to one level, from dark (offset -3 sigma, i.e. a crossing 24 LSB
* after the ramp start) to full scale (1.0 V). One row, in clocks T = 8.33 ns:
*   auto-zero (col at reset 1.7 V, ramp at vrst 1.20 V, az1 az2 high) 120 T;
*   pre-ramp: ramp rises at 1 LSB/T, az1 falls at 24 T, az2 at 32 T (the
*   trip reference d is the ramp level there), ramp reset at 40 T;
*   ramp reset 32 T; reset-level ramp 64 T; reset 32 T; pixel transfer:
*   columns step in 100 ns, settle 240 T; signal ramp 1 of n_sig = 1344 T
*   (full height, 2.51 V); reset 32 T; signal ramp 2 (the measured one;
*   1120 T covers full scale); reset.
* Measured on each comparator out crossing vdd/2, out loaded with 3 fF for
* the level shifter's gate (ls_down itself is not in this bench).
*   delay_k = t_out - t_ideal, t_ideal = when the ramp passes d - dcol_k,
*   d = the ramp level at the az2 release (delay_raw_ns is their mean)
*   delay_ns = delay_raw_ns - off_mv/slope: the decision delay itself,
*   off_mv being the static trip level against d, measured here on an
*   eighth comparator with its own ramp: the same pre-ramp, then 16 LSB
*   at the real slope and 32 LSB at 1/32 of it through its trip
*   spread_ns = max - min of delay_k over the six levels on ramp 2 (each
*   conversion preceded by a full-height ramp and its reset); spread1_ns
*   likewise on ramp 1 (preceded by the 64 T reset-level ramp)
*   recovery_ns = worst over levels of [time out falls below vdd/10 after
*   ramp 1] - [time the falling ramp passes that column's trip level];
*   out must then stay below vdd/10 (from 5 ns after that time until 4 T
*   into ramp 2), or the figure
*   is printed as 999
*   tau_ns: stage2's output time constant, from an .ac of a seventh
*   comparator held at its trip point (A to pout, B to ob and g to out
*   through inductors: the auto-zero DC levels, both loops open at AC):
*   1/(2 pi f3dB) of v(out)/v(pout); tau_pre_ns likewise of v(pout)/v(a)
* Times in the .control block are the .param values below, in ns.
.param tc=8.333333333n lsb=0.9765625m vrst=1.2 vcr=1.7
.param tpr={120*tc} taz1={tpr+24*tc} taz2={tpr+32*tc} tpe={tpr+40*tc}
.param t1={tpe+32*tc} t1e={t1+64*tc} ttx={t1e+32*tc} t2={ttx+240*tc}
.param t2e={t2+1344*tc} t3={t2e+32*tc} t3e={t3+1120*tc} tend={t3e+32*tc}
.param tf=40n tff=60n
.include $ROOT/ip/bias.sp
Vdd vdd 0 {vdd}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias
* the ramp: slope 1 LSB per clock, linear resets (40 ns; 60 ns from the top)
Vr ramp0 0 pwl(0 {vrst} {tpr} {vrst} {tpe} {vrst+40*lsb} {tpe+tf} {vrst}
+ {t1} {vrst} {t1e} {vrst+64*lsb} {t1e+tf} {vrst}
+ {t2} {vrst} {t2e} {vrst+1344*lsb} {t2e+tff} {vrst}
+ {t3} {vrst} {t3e} {vrst+1120*lsb} {t3e+tff} {vrst})
Rr ramp0 ramp 100
* ramp of the offset comparator: same pre-ramp, then slow through its trip
.param tob={t1+16*tc} toc={tob+1024*tc}
Vro rampo0 0 pwl(0 {vrst} {tpr} {vrst} {tpe} {vrst+40*lsb} {tpe+tf} {vrst}
+ {t1} {vrst} {tob} {vrst+16*lsb} {toc} {vrst+48*lsb} {toc+tf} {vrst})
Rro rampo0 rampo 100
Vco colo0 0 {vcr}
Rco colo0 colo 1k
XO rampo colo outo az1 az2 vbt vb2 vdd 0 comparator
Clo outo 0 3f
* control lines from the level shifter: 0/vdd, 1 ns edges, 500 Ohm
Vaz1 az10 0 pwl(0 {vdd} {taz1} {vdd} {taz1+1n} 0)
Raz1 az10 az1 500
Vaz2 az20 0 pwl(0 {vdd} {taz2} {vdd} {taz2+1n} 0)
Raz2 az20 az2 500
* columns: reset level 1.7 V, step at the pixel transfer (100 ns)
* k1: dark at -3 sigma offset: column 8 LSB up, crosses 24 LSB after the ramp start
Vck1 ck10 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(0.0078125)})
Rck1 ck10 colk1 1k
Xk1 ramp colk1 outk1 az1 az2 vbt vb2 vdd 0 comparator
* the level shifter's gate and its wire on out
Clk1 outk1 0 3f
Vck2 ck20 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.2)})
Rck2 ck20 colk2 1k
Xk2 ramp colk2 outk2 az1 az2 vbt vb2 vdd 0 comparator
* the level shifter's gate and its wire on out
Clk2 outk2 0 3f
Vck3 ck30 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.4)})
Rck3 ck30 colk3 1k
Xk3 ramp colk3 outk3 az1 az2 vbt vb2 vdd 0 comparator
* the level shifter's gate and its wire on out
Clk3 outk3 0 3f
Vck4 ck40 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.6)})
Rck4 ck40 colk4 1k
Xk4 ramp colk4 outk4 az1 az2 vbt vb2 vdd 0 comparator
* the level shifter's gate and its wire on out
Clk4 outk4 0 3f
Vck5 ck50 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-0.8)})
Rck5 ck50 colk5 1k
Xk5 ramp colk5 outk5 az1 az2 vbt vb2 vdd 0 comparator
* the level shifter's gate and its wire on out
Clk5 outk5 0 3f
* k6: full scale
Vck6 ck60 0 pwl(0 {vcr} {ttx} {vcr} {ttx+100n} {vcr+(-1.0)})
Rck6 ck60 colk6 1k
Xk6 ramp colk6 outk6 az1 az2 vbt vb2 vdd 0 comparator
* the level shifter's gate and its wire on out
Clk6 outk6 0 3f
* seventh comparator, for the .ac only (held at its trip point, loops open)
Vra rampa0 0 dc {vrst} ac 1
Rra rampa0 rampa 100
Vca cola 0 dc {vcr}
XA rampa cola outa 0 0 vbt vb2 vdd 0 comparator
Cla outa 0 3f
* the loops are closed at DC by inductors (the auto-zero levels, as the
* switches would set them; 1 TOhm resistors let junction leakage of a few pA
* pull the operating point away): 1 pH through the transient (1e12 H there
* stopped ngspice's first step at ss_cold), raised to 1e12 H before the .ac,
* so they are open at every frequency of it
La1 xa.pout xa.a 1e-12
La2 xa.b xa.xpre.ob 1e-12
La3 outa xa.xst2.g 1e-12
.save v(rampo) v(outo) v(vdd) v(ramp) v(az2) v(outa) v(xa.pout) v(xa.a) v(outk1) v(outk2) v(outk3) v(outk4) v(outk5) v(outk6)
.control
tran 0.2n 25466.667n 0 2n
meas tran vddv find v(vdd) at=1n
let vhalf = vddv/2
let vtenth = vddv/10
meas tran vaz2 find v(ramp) when v(az2)=$&vhalf fall=1
let d_lsb = (vaz2 - 1.2)/0.9765625m
echo "d_lsb = $&d_lsb"
let dl = vector(6)
let dl1 = vector(6)
let rec = vector(6)
* k1
let lvl = vaz2 - (0.0078125)
meas tran ti2_k1 when v(ramp)=$&lvl rise=1 td=15861.667n
meas tran to2_k1 when v(outk1)=$&vhalf rise=1 td=15866.667n
let dl[0] = to2_k1 - ti2_k1
meas tran ti1_k1 when v(ramp)=$&lvl rise=1 td=4395.000n
meas tran to1_k1 when v(outk1)=$&vhalf rise=1 td=4400.000n
let dl1[0] = to1_k1 - ti1_k1
meas tran tb_k1 when v(ramp)=$&lvl fall=1 td=15599.000n
meas tran tl_k1 when v(outk1)=$&vtenth fall=1 td=15599.000n
let tls = tl_k1 + 5n
meas tran mx_k1 max v(outk1) from=$&tls to=15900.000n
let rec[0] = tl_k1 - tb_k1
if mx_k1 > vtenth + 0.01
  let rec[0] = 999n
end
* k2
let lvl = vaz2 - (-0.2)
meas tran ti2_k2 when v(ramp)=$&lvl rise=1 td=15861.667n
meas tran to2_k2 when v(outk2)=$&vhalf rise=1 td=15866.667n
let dl[1] = to2_k2 - ti2_k2
meas tran ti1_k2 when v(ramp)=$&lvl rise=1 td=4395.000n
meas tran to1_k2 when v(outk2)=$&vhalf rise=1 td=4400.000n
let dl1[1] = to1_k2 - ti1_k2
meas tran tb_k2 when v(ramp)=$&lvl fall=1 td=15599.000n
meas tran tl_k2 when v(outk2)=$&vtenth fall=1 td=15599.000n
let tls = tl_k2 + 5n
meas tran mx_k2 max v(outk2) from=$&tls to=15900.000n
let rec[1] = tl_k2 - tb_k2
if mx_k2 > vtenth + 0.01
  let rec[1] = 999n
end
* k3
let lvl = vaz2 - (-0.4)
meas tran ti2_k3 when v(ramp)=$&lvl rise=1 td=15861.667n
meas tran to2_k3 when v(outk3)=$&vhalf rise=1 td=15866.667n
let dl[2] = to2_k3 - ti2_k3
meas tran ti1_k3 when v(ramp)=$&lvl rise=1 td=4395.000n
meas tran to1_k3 when v(outk3)=$&vhalf rise=1 td=4400.000n
let dl1[2] = to1_k3 - ti1_k3
meas tran tb_k3 when v(ramp)=$&lvl fall=1 td=15599.000n
meas tran tl_k3 when v(outk3)=$&vtenth fall=1 td=15599.000n
let tls = tl_k3 + 5n
meas tran mx_k3 max v(outk3) from=$&tls to=15900.000n
let rec[2] = tl_k3 - tb_k3
if mx_k3 > vtenth + 0.01
  let rec[2] = 999n
end
* k4
let lvl = vaz2 - (-0.6)
meas tran ti2_k4 when v(ramp)=$&lvl rise=1 td=15861.667n
meas tran to2_k4 when v(outk4)=$&vhalf rise=1 td=15866.667n
let dl[3] = to2_k4 - ti2_k4
meas tran ti1_k4 when v(ramp)=$&lvl rise=1 td=4395.000n
meas tran to1_k4 when v(outk4)=$&vhalf rise=1 td=4400.000n
let dl1[3] = to1_k4 - ti1_k4
meas tran tb_k4 when v(ramp)=$&lvl fall=1 td=15599.000n
meas tran tl_k4 when v(outk4)=$&vtenth fall=1 td=15599.000n
let tls = tl_k4 + 5n
meas tran mx_k4 max v(outk4) from=$&tls to=15900.000n
let rec[3] = tl_k4 - tb_k4
if mx_k4 > vtenth + 0.01
  let rec[3] = 999n
end
* k5
let lvl = vaz2 - (-0.8)
meas tran ti2_k5 when v(ramp)=$&lvl rise=1 td=15861.667n
meas tran to2_k5 when v(outk5)=$&vhalf rise=1 td=15866.667n
let dl[4] = to2_k5 - ti2_k5
meas tran ti1_k5 when v(ramp)=$&lvl rise=1 td=4395.000n
meas tran to1_k5 when v(outk5)=$&vhalf rise=1 td=4400.000n
let dl1[4] = to1_k5 - ti1_k5
meas tran tb_k5 when v(ramp)=$&lvl fall=1 td=15599.000n
meas tran tl_k5 when v(outk5)=$&vtenth fall=1 td=15599.000n
let tls = tl_k5 + 5n
meas tran mx_k5 max v(outk5) from=$&tls to=15900.000n
let rec[4] = tl_k5 - tb_k5
if mx_k5 > vtenth + 0.01
  let rec[4] = 999n
end
* k6
let lvl = vaz2 - (-1.0)
meas tran ti2_k6 when v(ramp)=$&lvl rise=1 td=15861.667n
meas tran to2_k6 when v(outk6)=$&vhalf rise=1 td=15866.667n
let dl[5] = to2_k6 - ti2_k6
meas tran ti1_k6 when v(ramp)=$&lvl rise=1 td=4395.000n
meas tran to1_k6 when v(outk6)=$&vhalf rise=1 td=4400.000n
let dl1[5] = to1_k6 - ti1_k6
meas tran tb_k6 when v(ramp)=$&lvl fall=1 td=15599.000n
meas tran tl_k6 when v(outk6)=$&vtenth fall=1 td=15599.000n
let tls = tl_k6 + 5n
meas tran mx_k6 max v(outk6) from=$&tls to=15900.000n
let rec[5] = tl_k6 - tb_k6
if mx_k6 > vtenth + 0.01
  let rec[5] = 999n
end
let dl = dl*1e9
let dk = dl[0]
echo "delay_k1_ns = $&dk"
let dk = dl[1]
echo "delay_k2_ns = $&dk"
let dk = dl[2]
echo "delay_k3_ns = $&dk"
let dk = dl[3]
echo "delay_k4_ns = $&dk"
let dk = dl[4]
echo "delay_k5_ns = $&dk"
let dk = dl[5]
echo "delay_k6_ns = $&dk"
* waves for the datasheet plots (not committed)
wrdata cmp_wave.txt v(ramp) v(outk1) v(outk2) v(outk3) v(outk4) v(outk5) v(outk6)
let dl1 = dl1*1e9
let rec = rec*1e9
print dl dl1 rec
let spread_ns = vecmax(dl) - vecmin(dl)
let spread1_ns = vecmax(dl1) - vecmin(dl1)
meas tran vto find v(rampo) when v(outo)=$&vhalf rise=1 td=1600.000n
let off_mv = (vto - vaz2)*1e3
let delay_raw_ns = mean(dl)
let delay_ns = delay_raw_ns - off_mv/0.1171875
let recovery_ns = vecmax(rec)
echo "spread_ns = $&spread_ns"
echo "spread1_ns = $&spread1_ns"
echo "delay_ns = $&delay_ns"
echo "delay_raw_ns = $&delay_raw_ns"
echo "off_mv = $&off_mv"
echo "recovery_ns = $&recovery_ns"
* stage2 and preamp time constants at the trip point
alter La1 = 1e12
alter La2 = 1e12
alter La3 = 1e12
ac dec 50 10k 1g
let g2 = mag(v(outa)/v(xa.pout))
let gp = mag(v(xa.pout)/v(xa.a))
let g2h = g2[0]/sqrt(2)
let gph = gp[0]/sqrt(2)
meas ac f2 when g2=$&g2h fall=1
meas ac fp when gp=$&gph fall=1
let tau_ns = 1e9/(2*pi*f2)
let tau_pre_ns = 1e9/(2*pi*fp)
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
