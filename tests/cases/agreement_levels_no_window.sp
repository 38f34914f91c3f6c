* agreement levels case: the first signal window's opening not found (-1), so no level before it can be read
Vddl vddl 0 1.2
.save v(col1) v(col2) v(col3) v(col4)
Vr1 rcol1 0 PWL(0 1.610 2.5u 1.610 2.6u 1.510)
Vr2 rcol2 0 PWL(0 1.620 2.5u 1.620 2.6u 1.420)
Vr3 rcol3 0 PWL(0 1.630 2.5u 1.630 2.6u 1.330)
Vr4 rcol4 0 PWL(0 1.640 2.5u 1.640 2.6u 1.240)
Vr5 rcol5 0 PWL(0 1.650 2.5u 1.650 2.6u 1.150)
Vr6 rcol6 0 PWL(0 1.660 2.5u 1.660 2.6u 1.060)
Vr7 rcol7 0 PWL(0 1.670 2.5u 1.670 2.6u 0.970)
Vr8 rcol8 0 PWL(0 1.680 2.5u 1.680 2.6u 0.880)
Vc1 col1 0 PWL(0 1.700200 1u 1.700200 1.001u 1.7 2.5u 1.7 2.6u 1.500300 3u 1.500300 3.001u 1.500000 4u 1.501000)
Vc2 col2 0 PWL(0 1.700400 1u 1.700400 1.001u 1.7 2.5u 1.7 2.6u 1.300600 3u 1.300600 3.001u 1.300000 4u 1.301000)
Vc3 col3 0 PWL(0 1.700600 1u 1.700600 1.001u 1.7 2.5u 1.7 2.6u 1.100900 3u 1.100900 3.001u 1.100000 4u 1.101000)
Vc4 col4 0 PWL(0 1.700800 1u 1.700800 1.001u 1.7 2.5u 1.7 2.6u 0.901200 3u 0.901200 3.001u 0.900000 4u 0.901000)
.control
tran 1n 5u 0 1n
let tclk = 8.333333333333e-09
let nlive = 4
set cols = ( col1 col2 col3 col4 )
let ta_r = 1e-6
let tb_r = 1.5e-6
let ta_s = 3e-6
let tb_s = 4e-6
let colr = vector(4)
let cols = vector(4)
let i = 0
while i lt 4
  let colr[i] = 1.7
  let cols[i] = 1.7 - 0.2*(i + 1) + 0.0005
  let i = i + 1
end
let ta_s = -1
.endc
.include benches/lib/agreement_levels.sp
.control
let ok = 1
if levels_ok gt 0.5
  echo "case check: a missing level must void the levels"
  let ok = 0
end
if ok gt 0.5
  echo "case_result = pass"
else
  echo "case_result = fail"
end
.endc
.end
