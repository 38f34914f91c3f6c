* levels the model is given: each live column settled before the first reset
* and first signal windows open, the replica groups over those windows
.save v(rcol1) v(rcol2) v(rcol3) v(rcol4) v(rcol5) v(rcol6) v(rcol7) v(rcol8)
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* live columns over the 8 counts before each window opens, against their window
* means, in uV
let before_r = vector(nlive)
let before_s = vector(nlive)
let i = 0
foreach c $cols
  let ta = ta_r - 8 * tclk
  let tb = ta_r
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta to=$&tb
  let before_r[i] = tmp
  let ta = ta_s - 8 * tclk
  let tb = ta_s
  let tmp = -1
  meas tran tmp avg v($c) from=$&ta to=$&tb
  let before_s[i] = tmp
  let i = i + 1
end
let before_ok = (vecmin(before_r) gt 0) & (vecmin(before_s) gt 0) & (ta_r gt 8 * tclk) & (ta_s gt ta_r) & (i eq nlive)
let i = 0
while i lt nlive
  let ii = i + 1
  let a = (before_r[i] - colr[i]) * 1e6
  let b = (before_s[i] - cols[i]) * 1e6
  echo "before $&ii: reset_uv = $&a signal_uv = $&b"
  let i = i + 1
end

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
* live columns beyond the converting ones (the list beyond, if the deck sets
* it), each named col<k>: their window means
let beyond_ok = 1
if $?beyond
  foreach c $beyond
    let r = -1
    let s = -1
    meas tran r avg v($c) from=$&ta_r to=$&tb_r
    meas tran s avg v($c) from=$&ta_s to=$&tb_s
    let beyond_ok = beyond_ok & (r gt 0) & (s gt 0)
    echo "beyond $c: colr_v = $&r cols_v = $&s"
  end
end
let levels_ok = replicas_ok & before_ok & beyond_ok
if levels_ok lt 0.5
  echo "agreement levels: a column's or a replica group's level could not be read"
end
echo "levels_ok = $&levels_ok"
.endc
