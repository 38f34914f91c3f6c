* ramp noise case: a low-pass noise current with a known autocorrelation
* i = G v, v the noise of R across Cf: R_i(tau) = P exp(-|tau|/tc), with
* P = G^2 kT/Cf and tc = R Cf (1 kHz corner), on a 1 pF line. For windows
* [0, L_r] and [a, a + L_s] the result's variance is, in closed form,
*   (V_r + V_s - 2 X)/C^2 + 2 kT/C, V = 2 P tc (L - tc (1 - exp(-L/tc))),
*   X = P tc^2 (1 - exp(-L_r/tc)) (1 - exp(-L_s/tc)) exp(-(a - L_r)/tc).
* Power below the sweep's 10 Hz (0.64% of P) is left out, within the 1%.
.temp 27
Vin in 0 dc 0 ac 1
Rin in 0 1k
Rf p 0 1k
Cf p 0 159.155n
Gi x 0 p 0 0.1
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
let tc = 1e3*159.155e-9
let pw = 0.01*kb*tkel/159.155e-9
let tck = 1/120e6
let lr = 32*tck
let a = 337*tck
let vr = 2*pw*tc*(lr - tc*(1 - exp(-lr/tc)))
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
  let vs = 2*pw*tc*(ls - tc*(1 - exp(-ls/tc)))
  let xc = pw*tc^2*(1 - exp(-lr/tc))*(1 - exp(-ls/tc))*exp(-(a - lr)/tc)
  let expect[j] = 1e6*sqrt((vr + vs - 2*xc)/c^2 + 2*kb*tkel/c)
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
