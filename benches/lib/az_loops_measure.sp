* auto-zero loop measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* The deck runs four ac analyses in this order: the preamp loop with its series
* voltage injected (Vz1), then its shunt current (Iz1), then the stage2 loop
* likewise (Vz2, Iz2). A loop whose gain is not positive at the lowest
* frequency or never falls through unity prints pm -9999 and ugf 9999, so that
* it fails its minimum.

* preamp loop
set loop_bad = 0
setplot ac1
strcmp wrong "$curplot" "ac1"
if $wrong ne 0
  set loop_bad = 1
end
let tv = -v(xc.pout)/v(xc.a)
let probe = mag(v(xc.a) - v(xc.pout))
if abs(probe[0] - 1) gt 1e-6
  set loop_bad = 1
end
setplot ac2
strcmp wrong "$curplot" "ac2"
if $wrong ne 0
  set loop_bad = 1
end
let probe = mag(v(xc.a) - v(xc.pout))
if probe[0] gt 1e-6
  set loop_bad = 1
end
let ti = i(vz1)/(1 - i(vz1))
let tp = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tpm = mag(tp)
let tpdb = db(tp)
let tpph = 180/pi*cph(tp)
let tpre = real(tp)
let ugf_p = -1
let ph_p = -1
meas ac ugf_p when tpm=1 fall=1
meas ac ph_p find tpph when tpm=1 fall=1
let pm_preamp_deg = 180 + ph_p
let ugf_preamp_mhz = ugf_p/1e6
let dc_preamp_db = tpdb[0]
if ugf_p lt 0 | tpre[0] le 0
  echo "az_loops measure: the preamp loop gain is not positive or does not fall through unity"
  let pm_preamp_deg = -9999
  let ugf_preamp_mhz = 9999
end
if $loop_bad ne 0
  echo "az_loops measure: the preamp loop's two injections are not ac1 and ac2"
  let pm_preamp_deg = -9999
  let ugf_preamp_mhz = 9999
  let dc_preamp_db = 9999
end
echo "pm_preamp_deg = $&pm_preamp_deg"
echo "ugf_preamp_mhz = $&ugf_preamp_mhz"
echo "loop_preamp_db = $&dc_preamp_db"

* stage2 loop
set loop_bad = 0
setplot ac3
strcmp wrong "$curplot" "ac3"
if $wrong ne 0
  set loop_bad = 1
end
let tv2 = -v(out)/v(xc.xst2.g)
let probe = mag(v(xc.xst2.g) - v(out))
if abs(probe[0] - 1) gt 1e-6
  set loop_bad = 1
end
setplot ac4
strcmp wrong "$curplot" "ac4"
if $wrong ne 0
  set loop_bad = 1
end
let probe = mag(v(xc.xst2.g) - v(out))
if probe[0] gt 1e-6
  set loop_bad = 1
end
let ti2 = i(vz2)/(1 - i(vz2))
let ts = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let tsm = mag(ts)
let tsdb = db(ts)
let tsph = 180/pi*cph(ts)
let tsre = real(ts)
let ugf_s = -1
let ph_s = -1
meas ac ugf_s when tsm=1 fall=1
meas ac ph_s find tsph when tsm=1 fall=1
let pm_stage2_deg = 180 + ph_s
let ugf_stage2_mhz = ugf_s/1e6
let dc_stage2_db = tsdb[0]
if ugf_s lt 0 | tsre[0] le 0
  echo "az_loops measure: the stage2 loop gain is not positive or does not fall through unity"
  let pm_stage2_deg = -9999
  let ugf_stage2_mhz = 9999
end
if $loop_bad ne 0
  echo "az_loops measure: the stage2 loop's two injections are not ac3 and ac4"
  let pm_stage2_deg = -9999
  let ugf_stage2_mhz = 9999
  let dc_stage2_db = 9999
end
echo "pm_stage2_deg = $&pm_stage2_deg"
echo "ugf_stage2_mhz = $&ugf_stage2_mhz"
echo "loop_stage2_db = $&dc_stage2_db"
.endc
