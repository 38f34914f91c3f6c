* window crossings case: column 3 never rises in the fourth window, so the measurement must report failure
Vddl vddl 0 1.2
.subckt comparator
Va a 0 PWL(0 0.6 1u 0.6 1.5u 0.61 3u 0.62 5u 0.63)
Vb b 0 PWL(0 0.55 5u 0.55)
.ends
.subckt column
Xcmp comparator
.ends
Xc1 column
Xc2 column
Xc3 column
Xc4 column
Vc1 col1 0 PWL(0 1.7 2.5u 1.7 2.6u 1.5)
Vc2 col2 0 PWL(0 1.7 2.5u 1.7 2.6u 1.3)
Vc3 col3 0 PWL(0 1.7 2.5u 1.7 2.6u 1.1)
Vc4 col4 0 PWL(0 1.7 2.5u 1.7 2.6u 0.9)
* windows open at 1, 2, 3 and 5 us
Vw win_a 0 PWL(0 0 1u 0 1.001u 1.2 1.4u 1.2 1.401u 0 2u 0 2.001u 1.2 2.4u 1.2 2.401u 0
+ 3u 0 3.001u 1.2 4.2u 1.2 4.201u 0 5u 0 5.001u 1.2 6.2u 1.2 6.201u 0)
* column n rises 2 counts after the first opening, 3 after the second, 10 n after the third and 20 n after the fourth
Vo1 o1 0 PWL(0n 0 1016.6n 0 1016.7n 1.2 1450n 1.2 1450.1n 0 2025n 0 2025.1n 1.2 2450n 1.2 2450.1n 0 3083.3n 0 3083.4n 1.2 4150n 1.2 4150.1n 0 5166.6n 0 5166.7n 1.2 6150n 1.2 6150.1n 0)
Vo2 o2 0 PWL(0n 0 1016.6n 0 1016.7n 1.2 1450n 1.2 1450.1n 0 2025n 0 2025.1n 1.2 2450n 1.2 2450.1n 0 3166.6n 0 3166.7n 1.2 4150n 1.2 4150.1n 0 5333.3n 0 5333.4n 1.2 6150n 1.2 6150.1n 0)
Vo3 o3 0 PWL(0n 0 1016.6n 0 1016.7n 1.2 1450n 1.2 1450.1n 0 2025n 0 2025.1n 1.2 2450n 1.2 2450.1n 0 3250n 0 3250.1n 1.2 4150n 1.2 4150.1n 0 5500n 0)
Vo4 o4 0 PWL(0n 0 1016.6n 0 1016.7n 1.2 1450n 1.2 1450.1n 0 2025n 0 2025.1n 1.2 2450n 1.2 2450.1n 0 3333.3n 0 3333.4n 1.2 4150n 1.2 4150.1n 0 5666.6n 0 5666.7n 1.2 6150n 1.2 6150.1n 0)
.control
tran 0.1n 7u 0 0.1n
let tclk = 1/120e6
let vth = 0.6
let nlive = 4
set cols = ( col1 col2 col3 col4 )
set outs = ( o1 o2 o3 o4 )
let m_cms = 2
let nw = 4
let win_r = 64
let win_s = 128
let t_w = vector(4)
let t_w[0] = 1e-6
let t_w[1] = 2e-6
let t_w[2] = 3e-6
let t_w[3] = 5e-6
let windows = 4
.endc
.include benches/lib/window_crossings.sp
.control
if window_crossings_ok lt 0.5 and w_cross[14] lt 0 and w_cross[10] gt 0
  echo "case_result = pass"
else
  echo "case_result = fail"
end
.endc
.end
