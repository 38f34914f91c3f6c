* input-referred noise of the column and comparator, from the noise run
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
setplot noise1
let f = frequency
let g0 = ac1.g0
let s = onoise_spectrum^2 / g0^2
* reset-minus-signal weight, crossings dt_clocks apart
let dt = $dt_clocks / 120e6
* Above 100 kHz the weight swings faster than the grid resolves (a period of
* 1/dt, about 140 kHz, against steps of 12 % of f): take its mean, 2, there.
let fav = 100e3
let w = (f le fav) * 4 * sin(pi * f * dt)^2 + (f gt fav) * 2
let sw = s * w
* white floor at 1 MHz, shaped by the chain's gain
let gw = ac1.hcol / g0
let i1m = mean(f lt 1e6) * length(f)
let s1m = s[i1m]
let gw1m = gw[i1m]
* 1/f part: K/f with K from the density at 10 kHz less the white floor
* there (the floor read at 1 MHz), shaped by the chain's gain
let i10k = mean(f lt 1e4) * length(f)
let s10k = s[i10k]
let sw10k = s1m / gw1m^2 * gw[i10k]^2
let kf = (s10k - sw10k) * 1e4
let s_fl = kf / f * gw^2
* one sample from 1 kHz up, since the auto-zero about a row earlier takes out
* the noise below it
let s_hi = s * (f ge 1e3)
let v_one = sqrt(integ(s_hi))
let v_cds = sqrt(integ(sw))
let v_fl = sqrt(integ(s_fl * w))
let nlast = length(f) - 1
let one_sample_uv = v_one[nlast] * 1e6
let input_uv = v_cds[nlast] * 1e6
let flicker_share = (v_fl[nlast] / v_cds[nlast])^2
let dt_us = dt * 1e6
let alpha = ac1.alpha
let tau_ns = ac1.tau_ns
if (ac1.gains_ok lt 0.5) | (vecmax(onoise_spectrum) le 0)
  echo "noise measure: no gain or no output noise"
  let one_sample_uv = 9999
  let input_uv = 9999
  let flicker_share = 9999
  let g0 = 9999
end
echo "alpha = $&alpha"
echo "tau_ns = $&tau_ns"
echo "gain_col_to_out = $&g0"
echo "one_sample_uv = $&one_sample_uv"
echo "flicker_share = $&flicker_share"
echo "dt_us = $&dt_us"
echo "input_uv = $&input_uv"
.endc
