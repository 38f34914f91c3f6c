pier-slope ramp bench: linearity, current change, span top, reset residue and settling
* signoff supplies the models, .temp, vdd, vddl and the cells bias and ramp.
*
* Sequence (clocks of 8.333 ns, ramp_rst high = reset):
*   reset 96 | ramp 64 | reset 32 | ramp 1344 | reset 32 | ramp 1344 | reset 32
*   | ramp 64 | reset 32 | ramp 32 (start level only) | reset
* Start level k = ramp line one clock after the k-th release; residue = worst
* |start k - start 1| over starts 2..5 (after a 64-count ramp, two full n_sig
* ramps, and a 64-count ramp that follows a full one).
* Linearity and current change are taken on both full ramps; the worst is printed.

.param T = {1/120e6}
.param lsb = {1/1024}

* supply and bias reference: 1 uA pushed into iref
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* device under test
Xramp ramp vrst_pin ramp_rst vbp vbpc vdd 0 ramp

* ---- vrst as specified in ip/ramp.sp (worst allowed values) --------------
* reference source 1.20 V behind its DC output impedance (at most 100 ohm)
.param rs_vrst = 100
Vref vref_src 0 1.2
Rs vref_src vrst_ext {rs_vrst}
* external decoupling capacitor at the pad: 10 uF, 0.1 ohm ESR, 1 nH ESL
Cext vrst_ext cext_n 10u
Resr cext_n cext_l 0.1
Lesl cext_l 0 1n
* pad to switch: bond wire and on-chip metal, 2 ohm and 3 nH
Lbond vrst_ext vbond 3n
Rpath vbond vrst_m 2
* ammeter: the current the ramp block returns to vrst (the ramp current at
* the end of each reset)
Vm vrst_pin vrst_m 0

* ---- ramp_rst: bench pulse source, 1 ns edges, through 100 ohm ------------
Vrr rr_src 0 PWL(0 {vdd} {96*T} {vdd} {96*T+1n} 0
+ {160*T} 0 {160*T+1n} {vdd} {192*T} {vdd} {192*T+1n} 0
+ {1536*T} 0 {1536*T+1n} {vdd} {1568*T} {vdd} {1568*T+1n} 0
+ {2912*T} 0 {2912*T+1n} {vdd} {2944*T} {vdd} {2944*T+1n} 0
+ {3008*T} 0 {3008*T+1n} {vdd} {3040*T} {vdd} {3040*T+1n} 0
+ {3072*T} 0 {3072*T+1n} {vdd})
Rrr rr_src ramp_rst 100

* ---- load: one live column and the other 255 as one replica group ----------
* comparator_rep mult=255 is the comparator core with every device multiplied
* (build/bench/column_rep.sp, `make replica`), so the ramp sees 255 columns'
* inputs that auto-zero, hold and trip together, not a linear capacitor.
* Auto-zero during the first 96-clock reset; the 64-clock ramp after it is
* the pre-ramp (az1 falls 24 clocks in, az2 32 clocks in). The columns sit at
* their reset level (1.7 V) until then; 34 clocks into the pre-ramp (after
* the az2 release) they step to 0.53 V in 100 ns (a trip 1230 counts into a
* ramp, past the span top at 1056); 1262 counts into full ramp 1 (after that
* trip) the replicas step to 1.2 V (a trip about 544 counts in: mid-span). So
* full ramp 1 runs with no trip in its span, full ramp 2 with all 255
* tripping at its middle, and no column moves within a 32-clock reset (a row
* moves its columns 180 clocks before the first signal ramp).
XB ramp colb outb az1 az2 vbt vb2 vdd 0 comparator_rep mult=255
Cob outb 0 765f
XL ramp coll outl az1 az2 vbt vb2 vdd 0 comparator
Col outl 0 3f
Vaz1 az10 0 PWL(0 {vdd} {120*T} {vdd} {120*T+1n} 0)
Raz1 az10 az1 500
Vaz2 az20 0 PWL(0 {vdd} {128*T} {vdd} {128*T+1n} 0)
Raz2 az20 az2 500
Vcb colb0 0 PWL(0 1.7 {130*T} 1.7 {130*T+100n} 0.53 {1454*T} 0.53 {1454*T+100n} 1.2)
Rcb colb0 colb 1k
Vcl coll0 0 PWL(0 1.7 {130*T} 1.7 {130*T+100n} 0.53)
Rcl coll0 coll 1k
.include $ROOT/build/bench/column_rep.sp

.save v(ramp) v(vrst_ext) i(vm) v(xramp.nc) v(vdd) v(outb)

.control
tran 1n 25.7u 0 2n
* every figure is read from the vectors with linear interpolation in double
* precision (a .meas result keeps only 7 digits: 10 ps on a 20 us time, which
* is 0.006% of a 20 mV slope window)
let tck = 8.3333333333n
let lsb = 0.0009765625
let tt = time
let vr = v(ramp)
let vp = v(vrst_ext)
let ir = i(vm)
let idxv = vector(length(tt))
let np = length(tt)

* release times (start of each falling edge of ramp_rst) and rise times
let rel = vector(5)
let rel[0] = 96*tck
let rel[1] = 192*tck
let rel[2] = 1568*tck
let rel[3] = 2944*tck
let rel[4] = 3040*tck
let rise2 = 1536*tck
let rise3 = 2912*tck

* ---- samples at given times: ramp start levels (one clock after each
* release), held levels (0.5 ns before), pad levels, the ramp current ------
let ta = vector(13)
let j = 0
while j < 5
  let ta[j] = rel[j] + tck
  let ta[j+5] = rel[j] - 0.5n
  let j = j + 1
end
* pad: 2 ns before release 2, before the dump of ramp 2, before release 3
let ta[10] = rel[1] - 2n
let ta[11] = rise2 - 2n
let ta[12] = rel[2] - 2n
let sv = vector(13)
let sp = vector(13)
let si = vector(13)
let j = 0
while j < 13
  let c = tt ge ta[j]
  let k = vecmin(c*idxv + (1 - c)*np)
  let km = k - 1
  let f = (ta[j] - tt[km])/(tt[k] - tt[km])
  let sv[j] = vr[km] + f*(vr[k] - vr[km])
  let sp[j] = vp[km] + f*(vp[k] - vp[km])
  let si[j] = ir[km] + f*(ir[k] - ir[km])
  let j = j + 1
end
let res = 0
let j = 1
while j < 5
  let r = abs(sv[j] - sv[0])
  if r > res
    let res = r
  end
  let j = j + 1
end
let reset_residue_lsb = res/lsb

* ---- linearity and current change on both full ramps ----------------------
* span: held level + 32 LSB to 1.0 V above that; endpoint line; slopes over
* 20 mV windows at both ends; crossing times interpolated
let inl_mv = 0
let current_change_pct = 0
let m = 0
while m < 2
  let vlo = sv[6+m] + 32*lsb
  let lv = vector(4)
  let lv[0] = vlo
  let lv[1] = vlo + 0.02
  let lv[2] = vlo + 0.98
  let lv[3] = vlo + 1.0
  let ct = vector(4)
  let j = 0
  while j < 4
    let c = (vr ge lv[j]) & (tt gt rel[1+m])
    let k = vecmin(c*idxv + (1 - c)*np)
    let km = k - 1
    let ct[j] = tt[km] + (lv[j] - vr[km])*(tt[k] - tt[km])/(vr[k] - vr[km])
    let j = j + 1
  end
  let msk = (tt ge ct[0]) & (tt le ct[3])
  let dev = vr - (lv[0] + (tt - ct[0])*(lv[3] - lv[0])/(ct[3] - ct[0]))
  let inl = 1000*vecmax(abs(dev)*msk)
  let sbot = 0.02/(ct[1] - ct[0])
  let stop = 0.02/(ct[3] - ct[2])
  let smean = 1.0/(ct[3] - ct[0])
  let cc = 100*abs(stop - sbot)/smean
  if inl > inl_mv
    let inl_mv = inl
  end
  if cc > current_change_pct
    let current_change_pct = cc
  end
  let m = m + 1
end
* the second full ramp gives the span, slope and capacitance
let span_top_v = sv[7] + 32*lsb + 1.0
let slope_v_per_ms = smean/1000
let vrst_held_v = sv[7]

* ---- trip disturbance: each full ramp's rise from its start level to the
* span top (start + 1056 counts); ramp 2 has the 255 replicas' trips in its
* span, ramp 1 none. The difference is the code shift at full scale.
let tq = vector(4)
let tq[0] = rel[1] + tck
let tq[1] = rel[1] + 1057*tck
let tq[2] = rel[2] + tck
let tq[3] = rel[2] + 1057*tck
let sq = vector(4)
let j = 0
while j < 4
  let c = tt ge tq[j]
  let k = vecmin(c*idxv + (1 - c)*np)
  let km = k - 1
  let f = (tq[j] - tt[km])/(tt[k] - tt[km])
  let sq[j] = vr[km] + f*(vr[k] - vr[km])
  let j = j + 1
end
let trip_shift_lsb = ((sq[3] - sq[2]) - (sq[1] - sq[0]))/lsb
let trip_disturbance_lsb = abs(trip_shift_lsb)
* the replicas must have tripped in ramp 2's span and not in ramp 1's
let vob = v(outb)
let vhalf = v(vdd)[0]/2
let m1 = (tt gt tq[0]) & (tt lt tq[1])
let m2 = (tt gt tq[2]) & (tt lt tq[3])
let trips_ok = (vecmax(vob*m1) lt vhalf) & (vecmax(vob*m2) gt vhalf)
if trips_ok lt 0.5
  echo "trip disturbance: the replicas did not trip as planned"
  let trip_disturbance_lsb = 9999
end

* ---- ramp current (into vrst at the end of reset), capacitance, top -------
let ramp_current_ua = si[7]*1e6
let ramp_cap_pf = si[7]/smean*1e12
let mk = (tt gt rel[2]) & (tt lt rise3)
let ramp_top_v = vecmax(vr*mk)

* ---- settling after a full ramp: last time |ramp - held| > 0.1 LSB ----------
let vheld = sv[8]
let cond = (abs(vr - vheld) gt 0.1*lsb) & (tt gt rise3) & (tt lt ta[8])
let ilast = vecmax(cond*idxv)
let settle_ns = (tt[ilast] - rise3)*1e9
let settle_margin_ns = 32*tck*1e9 - settle_ns

* reset path resistance: time constant of the last decades of the decay
* (from 10 mV to 1 mV above the held level), over the measured capacitance
let lv = vector(2)
let lv[0] = vheld + 0.01
let lv[1] = vheld + 0.001
let ct = vector(2)
let j = 0
while j < 2
  let c = (vr le lv[j]) & (tt gt rise3)
  let k = vecmin(c*idxv + (1 - c)*np)
  let km = k - 1
  let ct[j] = tt[km] + (lv[j] - vr[km])*(tt[k] - tt[km])/(vr[k] - vr[km])
  let j = j + 1
end
let reset_tau_ns = (ct[1] - ct[0])/ln(10)*1e9
let reset_path_ohm = reset_tau_ns*1e-9/(ramp_cap_pf*1e-12)

* ---- headroom: the source's Vds at the span bottom, the cascode's Vds at the
* span top, and the current change from the span bottom to the ramp's top
let vnc = v(xramp.nc)
let c = (vr ge sv[7] + 32*lsb) & (tt gt rel[2])
let k = vecmin(c*idxv + (1 - c)*np)
let vsup = v(vdd)
let source_vsd_v = vsup[k] - vnc[k]
let c = (vr ge span_top_v) & (tt gt rel[2])
let k = vecmin(c*idxv + (1 - c)*np)
let cascode_vsd_top_v = vnc[k] - vr[k]
let lv = vector(2)
let lv[0] = ramp_top_v - 0.02
let lv[1] = ramp_top_v - 0.001
let j = 0
while j < 2
  let c = (vr ge lv[j]) & (tt gt rel[2])
  let k = vecmin(c*idxv + (1 - c)*np)
  let km = k - 1
  let ct[j] = tt[km] + (lv[j] - vr[km])*(tt[k] - tt[km])/(vr[k] - vr[km])
  let j = j + 1
end
let stoptop = 0.019/(ct[1] - ct[0])
let top_current_change_pct = 100*(sbot - stoptop)/smean

* ---- vrst at the pad: its sag while a full ramp runs, and its return --------
* (the pad sags while the ramp runs and takes the charge back at reset; the
* start level only needs it back at the same level at each release)
let vrst_pad_sag_uv = 1e6*(sp[10] - sp[11])
let vrst_pad_return_uv = 1e6*(sp[12] - sp[10])

* waveform for the datasheet plots (run folder only; never committed)
wrdata ramp_wave.txt v(ramp) v(vrst_ext)

echo "inl_mv = $&inl_mv"
echo "current_change_pct = $&current_change_pct"
echo "span_top_v = $&span_top_v"
echo "slope_v_per_ms = $&slope_v_per_ms"
echo "ramp_current_ua = $&ramp_current_ua"
echo "ramp_cap_pf = $&ramp_cap_pf"
echo "ramp_top_v = $&ramp_top_v"
echo "vrst_held_v = $&vrst_held_v"
echo "reset_residue_lsb = $&reset_residue_lsb"
echo "settle_ns = $&settle_ns"
echo "settle_margin_ns = $&settle_margin_ns"
echo "reset_tau_ns = $&reset_tau_ns"
echo "reset_path_ohm = $&reset_path_ohm"
echo "source_vsd_v = $&source_vsd_v"
echo "cascode_vsd_top_v = $&cascode_vsd_top_v"
echo "top_current_change_pct = $&top_current_change_pct"
echo "vrst_pad_sag_uv = $&vrst_pad_sag_uv"
echo "vrst_pad_return_uv = $&vrst_pad_return_uv"
echo "trip_shift_lsb = $&trip_shift_lsb"
echo "trip_disturbance_lsb = $&trip_disturbance_lsb"
.endc
.end
