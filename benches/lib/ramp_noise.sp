* pier-slope bench shell: the ramp generator's noise in one result at M = 1.
* A .control block, included after the deck has set cramp_s (the ramp line's
* capacitance, F), tk_s (the temperature, K) and noise_src (the input source
* for the noise analysis), with the ramp's noise current on node rn at 1 V
* per A (its output held at a DC level by a source, the current measured
* through it). Prints estimates from .noise: ramp_dark_uv, ramp_mid_uv and
* ramp_full_uv from 10 Hz, the same from 1 kHz (_1k_), the reset kT/C
* (ramp_ktc_uv) and the current noise at 10 Hz and 10 kHz; 9999 if rn is
* silent.
*
* The ramp's current noise i(t) charges the line from each release, so a
* crossing t after the release is off by the integral of i over t, over C.
* The result (signal count less reset count) takes the reset window's error
* less the signal window's: windows of L_r = d and L_s = d + code counts
* whose centres lie D apart. With A(L) = sin(pi f L)/(pi f) and S_i the
* one-sided density (A^2/Hz),
*   v^2 = (1/C^2) x integral of S_i(f) [A(L_r)^2 + A(L_s)^2
*         - 2 A(L_r) A(L_s) cos(2 pi f D)] df + 2 kT/C.
* The kernel does not fall to zero at low frequency unless L_s = L_r, so the
* 1/f part depends on the lowest frequency taken. Every column of a row sees
* the same error (row noise), which averaging M samples does not cut.
* M = 1: d = 32 counts, the signal window opens 337 clocks after the reset
* window (64 + 32 + 1 + 60 + 180), code 0 / 512 / 1024 for dark / mid / full.
.control
noise v(rn) $noise_src dec 1000 10 1g
setplot previous
let f = frequency
let si = onoise_spectrum^2
let cr = $cramp_s
let tck = 1/120e6
let lr = 32*tck
let ar = sin(pi*f*lr)/(pi*f)

* above 10 MHz the kernel swings faster than the grid: its mean, 1/(pi f)^2
let fav = 10e6
let kav = (f gt fav)/(pi*f)^2

let code = vector(3)
let code[0] = 0
let code[1] = 512
let code[2] = 1024
let rv = vector(3)
let rv1k = vector(3)
let nl = length(f) - 1
let j = 0
while j < 3
  let ls = (32 + code[j])*tck
  let dd = 337*tck + ls/2 - lr/2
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
