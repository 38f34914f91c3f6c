* replica groups' column levels over the first reset and first signal windows
.save v(rcol1) v(rcol2) v(rcol3) v(rcol4) v(rcol5) v(rcol6) v(rcol7) v(rcol8)
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
set reps = ( rcol1 rcol2 rcol3 rcol4 rcol5 rcol6 rcol7 rcol8 )
let rep_r = vector(8)
let rep_s = vector(8)
let k = 0
foreach c $reps
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta_r to=$&tb_r
  let rep_r[k] = tmp
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta_s to=$&tb_s
  let rep_s[k] = tmp
  let k = k + 1
end
let replicas_ok = (vecmin(rep_r) gt 0) & (vecmin(rep_s) gt 0) & (k eq 8)
let k = 0
while k lt 8
  let kk = k + 1
  let a = rep_r[k]
  let b = rep_s[k]
  echo "replica $&kk: colr_v = $&a cols_v = $&b"
  let k = k + 1
end
if replicas_ok lt 0.5
  echo "replica levels: a replica group's level could not be read"
end
echo "replicas_ok = $&replicas_ok"
.endc
