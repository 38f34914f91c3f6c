* replica levels case: group 5's column line absent, so its levels can't be read
Vddl vddl 0 1.2
Vr1 rcol1 0 PWL(0 1.610 2.5u 1.610 2.6u 1.510)
Vr2 rcol2 0 PWL(0 1.620 2.5u 1.620 2.6u 1.420)
Vr3 rcol3 0 PWL(0 1.630 2.5u 1.630 2.6u 1.330)
Vr4 rcol4 0 PWL(0 1.640 2.5u 1.640 2.6u 1.240)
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
if replicas_ok gt 0.5
  echo "case check: a missing group must void the levels"
  let ok = 0
end
if ok gt 0.5
  echo "case_result = pass"
else
  echo "case_result = fail"
end
.endc
.end
