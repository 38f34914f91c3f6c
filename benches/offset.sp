* pier-slope bench offset: residual offset after auto-zero, and its droop
* One comparator, column held at its reset level (1.7 V through 1 kOhm), the
* ramp a bench PWL through 100 Ohm. Sequence (T = 8.33 ns):
*   auto-zero 120 T; pre-ramp at the real slope (1 LSB/T): az1 falls at
*   24 T, az2 at 32 T; the ramp level at the az2 release is the trip
*   reference d; ramp reset at 40 T, held 32 T;
*   trip 1 (immediate): the ramp runs at the real slope to d - 16 LSB, then
*   at 1/32 of it through the trip (to d + 16 LSB), so the decision's own
*   delay adds only ~0.2 mV; reset;
*   hold 93 us past a full-height ramp: the ramp rises at the real slope to
*   vrst + 1344 LSB (2.51 V) and stays there (out high, A about 0.58 V
*   above its trip: the worse of the two states for the switches'
*   leakage; a hold at vrst gave less), then falls 100 ns before trip 2;
*   trip 2: the same ramp again.
* offset_mv = ramp level where out crosses vdd/2 on trip 1, minus the
*   ramp level at the az2 release (the trip reference d error: charge
*   injection, the stage2 loop's tracking lag, mismatch)
* droop_lsb_93us = (trip 2 level - trip 1 level) / LSB
* Run it with the kit's mismatch (--samples 30, one fixed seed a run).
.param tc=8.333333333n lsb=0.9765625m vrst=1.2 vcr=1.7
.param tpr={120*tc} taz1={tpr+24*tc} taz2={tpr+32*tc} tpe={tpr+40*tc}
* trip 1: fast part 16 LSB (16 T), slow part 32 LSB at 1/32 slope (1024 T)
.param ta={tpe+32*tc} tb={ta+16*tc} tc1={tb+1024*tc}
* hold 93 us from the end of trip 1's reset (the first 11 us of it the ramp
* climbs to the top), then trip 2
.param th={tc1+40n+32*tc+93u} tb2={th+16*tc} tc2={tb2+1024*tc} tend={tc2+40n+32*tc}
Vdd vdd 0 {vdd}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias
Vr ramp0 0 pwl(0 {vrst} {tpr} {vrst} {tpe} {vrst+40*lsb} {tpe+40n} {vrst}
+ {ta} {vrst} {tb} {vrst+16*lsb} {tc1} {vrst+48*lsb} {tc1+40n} {vrst}
+ {tc1+40n+32*tc+100n} {vrst} {tc1+40n+32*tc+11u} {vrst+1344*lsb} {th-100n} {vrst+1344*lsb} {th} {vrst} {tb2} {vrst+16*lsb} {tc2} {vrst+48*lsb} {tc2+40n} {vrst})
Rr ramp0 ramp 100
Vc col0 0 {vcr}
Rc col0 col 1k
Vaz1 az10 0 pwl(0 {vdd} {taz1} {vdd} {taz1+1n} 0)
Raz1 az10 az1 500
Vaz2 az20 0 pwl(0 {vdd} {taz2} {vdd} {taz2+1n} 0)
Raz2 az20 az2 500
XC ramp col out az1 az2 vbt vb2 vdd 0 comparator
* the level shifter's gate and its wire on out
Cl out 0 3f
.save v(vdd) v(ramp) v(az2) v(out)
.control
* times: the .param values above (trip 1 starts at 1.6 us, trip 2 at 103.57 us)
tran 0.5n 112.6u 0 20n
meas tran vddv find v(vdd) at=1n
let vhalf = vddv/2
meas tran vaz2 find v(ramp) when v(az2)=$&vhalf fall=1
meas tran vt1 find v(ramp) when v(out)=$&vhalf rise=1 td=1.6u
meas tran vt2 find v(ramp) when v(out)=$&vhalf rise=1 td=103.6u
let offset_mv = (vt1 - vaz2)*1e3
let droop_lsb_93us = (vt2 - vt1)/0.9765625m
let d_lsb = (vaz2 - 1.2)/0.9765625m
echo "offset_mv = $&offset_mv"
echo "droop_lsb_93us = $&droop_lsb_93us"
echo "d_lsb = $&d_lsb"
.endc
.end
