noise bench: input-referred noise of one result at M = 1, an estimate from .noise
* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
XB iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias
* ramp at the trip level, on the generator's 553 pF (tt)
Vr ramp0 0 1.25
Rr ramp0 ramp 100
Cramp ramp 0 553p
* pixel, FD held at its reset level with both gates off
Vfd fdx 0 2.75
* ac stimulus in series with the FD level
Vac fd0 fdx dc 0 ac 1
Vpr pr 0 0
Vpt pt 0 0
Xp col fd0 fd0 pr pt vdd 0 pixel
Lfd fd0 xp.fd 1e12
Xs col vbn vbnc 0 colsink
* comparator with both auto-zero switches off
Vaz1 az1 0 0
Vaz2 az2 0 0
XC ramp col out az1 az2 vbt vb2 vdd 0 comparator
* the column's next stage on out: wire, ls_down and a cell input
Cwo out 0 2f
Xl out az2 lsout vdd vddl 0 ls_down
Xi cmpo_a lsout vddl 0 sg13g2_buf_1
Vddl vddl 0 {vddl}
* auto-zero loops closed at DC only (noiseless inductors across the switches)
L1 xc.a xc.pout 1e12
L2 xc.b xc.xpre.ob 1e12
L3 xc.xst2.g out 1e12
.include $ROOT/benches/lib/pixel.sp

* ramp generator on the same bias lines, its output held at mid-span by a
* source that carries its current and noise
Vrr rr_off 0 0
Vvr vrst 0 1.2
Xramp rampn vrst rr_off vbp vbpc vdd 0 ramp
Vrh rampn 0 dc 1.74 ac 0
* current probe, 1 V per A into Vrh
Hrn rn 0 Vrh 1
* the temperature as a node voltage, for the kT/C below
Btk tk 0 V = temper
.control
* gains: column line and node A against the FD stimulus
ac dec 20 10 1g
let h0 = v(out)/v(col)
let hcol = mag(h0)
let ha = mag(v(xc.a)/v(col))
let hst = mag(v(out)/v(xc.pout))
meas ac alpha find ha at=10e3
meas ac g0 find hcol at=10e3
meas ac gst0 find hst at=10e3
let gst3 = gst0 / sqrt(2)
meas ac f3st when hst=$&gst3 fall=1
let tau_ns = 1e9 / (2 * pi * f3st)
let h0mag = hcol
* output noise, referred to the column line by the gain at 10 kHz
noise v(out) Vac dec 20 10 1g
setplot noise1
let f = frequency
let g0 = ac1.g0
let s = onoise_spectrum^2 / g0^2
* reset-minus-signal weight, crossings 850 clocks apart (mid-scale)
let dt = 850 / 120e6
let w = 4 * sin(pi * f * dt)^2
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
echo "alpha = $&alpha"
echo "tau_ns = $&tau_ns"
echo "gain_col_to_out = $&g0"
echo "one_sample_uv = $&one_sample_uv"
echo "flicker_share = $&flicker_share"
echo "dt_us = $&dt_us"
echo "input_uv = $&input_uv"

* inputs of the ramp noise estimate
* ramp capacitance: the block's own at 100 kHz and 256 column inputs of 50 fF
op
let tk = 273.15 + v(tk)
set tk_s = "$&tk"
alter @vac[acmag] = 0
alter @vrh[acmag] = 1
ac lin 1 100k 100k
let cramp = mag(i(vrh))/(2*pi*1e5) + 256*50f
set cramp_s = "$&cramp"
alter @vrh[acmag] = 0
alter @vac[acmag] = 1
set noise_src = Vac
.endc
.include $ROOT/benches/lib/ramp_noise.sp
.end
