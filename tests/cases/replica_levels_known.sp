* replica levels case: eight groups, each at its own reset and signal level
Vddl vddl 0 1.2
Vr1 rcol1 0 PWL(0 1.610 2.5u 1.610 2.6u 1.510)
Vr2 rcol2 0 PWL(0 1.620 2.5u 1.620 2.6u 1.420)
Vr3 rcol3 0 PWL(0 1.630 2.5u 1.630 2.6u 1.330)
Vr4 rcol4 0 PWL(0 1.640 2.5u 1.640 2.6u 1.240)
Vr5 rcol5 0 PWL(0 1.650 2.5u 1.650 2.6u 1.150)
Vr6 rcol6 0 PWL(0 1.660 2.5u 1.660 2.6u 1.060)
Vr7 rcol7 0 PWL(0 1.670 2.5u 1.670 2.6u 0.970)
Vr8 rcol8 0 PWL(0 1.680 2.5u 1.680 2.6u 0.880)
.control
tran 1n 5u 0 1n
let ta_r = 1e-6
let tb_r = 1.5e-6
let ta_s = 3e-6
let tb_s = 4e-6
.endc
.include benches/lib/replica_levels.sp
.control
let ok = 1
if replicas_ok lt 0.5
  let ok = 0
end
let k = 0
while k lt 8
  let want_r = 1.61 + 0.01*k
  let want_s = want_r - 0.1*(k + 1)
  if abs(rep_r[k] - want_r) gt 1e-5 or abs(rep_s[k] - want_s) gt 1e-5
    echo "case check: group $&k off"
    let ok = 0
  end
  let k = k + 1
end
if ok gt 0.5
  echo "case_result = pass"
else
  echo "case_result = fail"
end
.endc
.end
