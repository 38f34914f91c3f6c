* ramp noise case: a white noise current, the thermal noise of 100 ohm
* (S = 4kT/R), on a 1 pF line. The windows do not overlap, so the result's
* variance is S (L_r + L_s)/(2 C^2) + 2 kT/C.
.temp 27
Vin in 0 dc 0 ac 1
Rin in 0 1k
Rn x 0 100
Vrh x 0 0
Hrn rn 0 Vrh 1
.control
set tk_s = 300.15
set cramp_s = 1e-12
set noise_src = Vin
.endc
.control
set ramp_d = 32
set ramp_spacing = 337
.endc
.include benches/lib/ramp_noise.sp
.control
let kb = 1.380649e-23
let tkel = 300.15
let c = 1e-12
let sw = 4*kb*tkel/100
let tck = 1/120e6
let lr = 32*tck
let expect = vector(3)
let got = vector(3)
let got[0] = ramp_dark_uv
let got[1] = ramp_mid_uv
let got[2] = ramp_full_uv
let code = vector(3)
let code[0] = 0
let code[1] = 512
let code[2] = 1024
let ok = 1
let j = 0
while j < 3
  let ls = (32 + code[j])*tck
  let expect[j] = 1e6*sqrt(sw*(lr + ls)/(2*c^2) + 2*kb*tkel/c)
  let e = expect[j]
  let g = got[j]
  let k = code[j]
  echo "case value: code $&k got $&g uV, expected $&e uV"
  if abs(got[j]/expect[j] - 1) gt 0.01
    let ok = 0
  end
  let j = j + 1
end
if ok gt 0.5
  echo "case_result = pass"
else
  echo "case_result = fail"
end
.endc
.end
