* trip shift of a line step, against the first run's trip level
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* shift_t and shift_v name this run's results, shift_name its figure
let $shift_t = -1
meas tran $shift_t when v(out)=$vh rise=1 td=$t_ramp
let tsh = $shift_t
let $shift_v = -1
meas tran $shift_v find v(ramp) at=$&tsh
let vsh = $shift_v
let dtrip = (vsh - $vt0)/0.9765625m
if (tsh lt $t_ramp) | ($vt0 lt 0)
  echo "cmp_load measure: no trip in this run or the first"
  let dtrip = 9999
end
echo "$shift_name = $&dtrip"
.endc
