az_loops bench: loop gain of both auto-zero loops
Vdd vdd 0 {vdd}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias
* ramp and column
Vr ramp0 0 1.2
Rr ramp0 ramp 100
Vc col0 0 1.7
Rc col0 col 1k
* both auto-zero switches held off
Vaz1 az1 0 0
Vaz2 az2 0 0
XC ramp col out az1 az2 vbt vb2 vdd 0 comparator
* the column's next stage, held off as in auto-zero
Vddl vddl 0 {vddl}
Vazh azh 0 {vdd}
Cw out 0 2f
XL out azh lo vdd vddl 0 ls_down
XI lb lo vddl 0 sg13g2_buf_1
* Close each loop through a 0 V probe outside its switch, so the operating point
* is the auto-zero one and the other loop stays closed while one is measured.
* preamp loop probe, B tied to its diode node
Vz1 xc.a xc.pout dc 0 ac 0
Iz1 0 xc.a dc 0 ac 0
Vsb xc.b xc.xpre.ob dc 0
* stage2 loop probe
Vz2 xc.xst2.g out dc 0 ac 0
Iz2 0 xc.xst2.g dc 0 ac 0
.control
* preamp loop, by double injection (series voltage, then shunt current)
alter Vz1 acmag=1
alter Iz1 acmag=0
ac dec 20 1k 10g
let tv = -v(xc.pout)/v(xc.a)
alter Vz1 acmag=0
alter Iz1 acmag=1
ac dec 20 1k 10g
let ti = i(Vz1)/(1 - i(Vz1))
let tp = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tpm = mag(tp)
let tpdb = db(tp)
let tpph = 180/pi*cph(tp)
meas ac ugf_p when tpm=1 fall=1
meas ac ph_p find tpph when tpm=1 fall=1
let pm_preamp_deg = 180 + ph_p
let ugf_preamp_mhz = ugf_p/1e6
let dc_preamp_db = tpdb[0]
echo "pm_preamp_deg = $&pm_preamp_deg"
echo "ugf_preamp_mhz = $&ugf_preamp_mhz"
echo "loop_preamp_db = $&dc_preamp_db"
* loop gain for the datasheet plot
wrdata loop_preamp.txt tpdb tpph
* stage2 loop
alter Vz1 acmag=0
alter Iz1 acmag=0
alter Vz2 acmag=1
alter Iz2 acmag=0
ac dec 20 1k 10g
let tv2 = -v(out)/v(xc.xst2.g)
alter Vz2 acmag=0
alter Iz2 acmag=1
ac dec 20 1k 10g
let ti2 = i(Vz2)/(1 - i(Vz2))
let ts = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let tsm = mag(ts)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
meas ac ugf_s when tsm=1 fall=1
meas ac ph_s find tsph when tsm=1 fall=1
let pm_stage2_deg = 180 + ph_s
let ugf_stage2_mhz = ugf_s/1e6
let dc_stage2_db = tsdb[0]
echo "pm_stage2_deg = $&pm_stage2_deg"
echo "ugf_stage2_mhz = $&ugf_stage2_mhz"
echo "loop_stage2_db = $&dc_stage2_db"
wrdata loop_stage2.txt tsdb tsph
.endc
.end
