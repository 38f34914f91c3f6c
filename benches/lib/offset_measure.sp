* offset measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
let vdh = v(vdd)[0] / 2
let vlh = v(vddl)[0] / 2
* figures of a missing edge print as 9999
let vaz2 = -1
let vt1 = -1
let vt2 = -1
meas tran vaz2 find v(ramp) when v(az2)=$&vdh fall=1
meas tran vt1 find v(ramp) when v(lo)=$&vlh rise=1 td=$&t_trip1
meas tran vt2 find v(ramp) when v(lo)=$&vlh rise=1 td=$&t_trip2
let offset_mv = (vt1 - vaz2) * 1e3
let droop_lsb_93us = (vt2 - vt1) / lsb
let d_lsb = (vaz2 - v(ramp)[0]) / lsb
if vaz2 lt 0 | vt1 lt 0 | vt2 lt 0
  echo "offset measure: the az2 release or a trip was not found"
  let offset_mv = 9999
  let droop_lsb_93us = 9999
  let d_lsb = 9999
end
echo "offset_mv = $&offset_mv"
echo "droop_lsb_93us = $&droop_lsb_93us"
echo "d_lsb = $&d_lsb"
.endc
