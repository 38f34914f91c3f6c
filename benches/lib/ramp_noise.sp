* ramp noise estimate
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* ramp current noise, through the probe on rn
noise v(rn) $noise_src dec 1000 10 1g
setplot previous
let f = frequency
let si = onoise_spectrum^2
let cr = $cramp_s
* reset window of d counts ($ramp_d)
let tck = 1/120e6
let lr = $ramp_d*tck
let ar = sin(pi*f*lr)/(pi*f)

* above 10 MHz the kernel swings faster than the grid: its mean, 1/(pi f)^2
let fav = 10e6
let kav = (f gt fav)/(pi*f)^2

* dark, mid-scale and full scale: signal windows of d + code counts that open
* $ramp_spacing clocks after the reset window (M = 1)
let code = vector(3)
let code[0] = 0
let code[1] = 512
let code[2] = 1024
let rv = vector(3)
let rv1k = vector(3)
let nl = length(f) - 1
let j = 0
while j < 3
  let ls = ($ramp_d + code[j])*tck
  let dd = $ramp_spacing*tck + ls/2 - lr/2
  let as = sin(pi*f*ls)/(pi*f)
  let w2 = (f le fav)*(ar^2 + as^2 - 2*ar*as*cos(2*pi*f*dd)) + kav
  let q = integ(si*w2)
  let q1k = integ(si*w2*(f ge 1e3))
  let rv[j] = q[nl]/cr^2
  let rv1k[j] = q1k[nl]/cr^2
  let j = j + 1
end

* the reset switch's kT/C, left on the line at each of the two releases
let ktc2 = 2*1.380649e-23*$tk_s/cr
let ramp_ktc_uv = 1e6*sqrt(ktc2)
let ramp_dark_uv = 1e6*sqrt(rv[0] + ktc2)
let ramp_mid_uv = 1e6*sqrt(rv[1] + ktc2)
let ramp_full_uv = 1e6*sqrt(rv[2] + ktc2)
let ramp_dark_1k_uv = 1e6*sqrt(rv1k[0] + ktc2)
let ramp_mid_1k_uv = 1e6*sqrt(rv1k[1] + ktc2)
let ramp_full_1k_uv = 1e6*sqrt(rv1k[2] + ktc2)
let i10k = mean(f lt 1e4)*length(f)
let ramp_in_10hz_na = 1e9*onoise_spectrum[0]
let ramp_in_10khz_pa = 1e12*onoise_spectrum[i10k]
let ramp_cap_pf = cr*1e12
if vecmax(si) le 0
  echo "ramp noise: no noise current on rn"
  let ramp_dark_uv = 9999
  let ramp_mid_uv = 9999
  let ramp_full_uv = 9999
end

echo "ramp noise: estimates from .noise, one result at M = 1"
echo "ramp_cap_pf = $&ramp_cap_pf"
echo "ramp_in_10hz_na = $&ramp_in_10hz_na"
echo "ramp_in_10khz_pa = $&ramp_in_10khz_pa"
echo "ramp_ktc_uv = $&ramp_ktc_uv"
echo "ramp_dark_uv = $&ramp_dark_uv"
echo "ramp_mid_uv = $&ramp_mid_uv"
echo "ramp_full_uv = $&ramp_full_uv"
echo "ramp_dark_1k_uv = $&ramp_dark_1k_uv"
echo "ramp_mid_1k_uv = $&ramp_mid_1k_uv"
echo "ramp_full_1k_uv = $&ramp_full_1k_uv"
.endc
