ramp bench: linearity, current change, span top and reset
* signoff supplies the models, vdd, vddl and the cells

.param T = {1/120e6}
.param lsb = {1/1024}

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias iref vbn vbnc vbp vbpc vbt vb2 vdd 0 bias

* device under test
Xramp ramp vrst_pin ramp_rst vbp vbpc vdd 0 ramp

* vrst at its worst allowed values
* reference behind its output impedance
.param rs_vrst = 100
Vref vref_src 0 1.2
Rs vref_src vrst_ext {rs_vrst}
* external decoupling at the pad
Cext vrst_ext cext_n 10u
Resr cext_n cext_l 0.1
Lesl cext_l 0 1n
* pad to switch
Lbond vrst_ext vbond 3n
Rpath vbond vrst_m 2
* ammeter on the current returned to vrst
Vm vrst_pin vrst_m 0

* ramp_rst (high = reset), az1 and az2 as the sequencer makes them, each through
* its ls_up driver onto 0.5 pF of line and the 256 columns' gates
* Drive them through the real drivers: ideal 1 ns edges behind 500 ohm put the
* live comparator's trip 0.37 count later than the channel's at tt.
Vddl vddl 0 {vddl}
Vrr rr_l 0 PWL(0 {vddl} {96*T} {vddl} {96*T+0.1n} 0
+ {136*T} 0 {136*T+0.1n} {vddl} {168*T} {vddl} {168*T+0.1n} 0
+ {232*T} 0 {232*T+0.1n} {vddl} {505*T} {vddl} {505*T+0.1n} 0
+ {1849*T} 0 {1849*T+0.1n} {vddl} {1881*T} {vddl} {1881*T+0.1n} 0
+ {3225*T} 0 {3225*T+0.1n} {vddl} {3257*T} {vddl} {3257*T+0.1n} 0
+ {3321*T} 0 {3321*T+0.1n} {vddl} {3353*T} {vddl} {3353*T+0.1n} 0)
Xlsr rr_l ramp_rst vdd vddl 0 ls_up
Cw_rst ramp_rst 0 0.5p
.include $ROOT/benches/lib/az_release.sp
Vaz1 az1l 0 PWL(0 {vddl} {(96+az1_clk)*T} {vddl} {(96+az1_clk)*T+0.1n} 0)
Xls1 az1l az1 vdd vddl 0 ls_up
Cw_az1 az1 0 0.5p
Vaz2 az2l 0 PWL(0 {vddl} {(96+az2_clk)*T} {vddl} {(96+az2_clk)*T+0.1n} 0)
Xls2 az2l az2 vdd vddl 0 ls_up
Cw_az2 az2 0 0.5p

* live column, falling 1.0 V at the transfer to trip at the span top
Vcl coll0 0 PWL(0 1.7 {265*T} 1.7 {265*T+100n} 0.7)
Rcl coll0 coll 1k
XL ramp coll outl az1 az2 vbt vb2 vdd 0 comparator
Cwl outl 0 2f
XLl outl az2 lsl vdd vddl 0 ls_down
Xil cmpl_a lsl vddl 0 sg13g2_buf_1

* the other 255 columns as one replica group
* The replicas step to 0.53 V at the transfer, so none trips in full ramp 1's
* span, and to 1.2 V after that span, so all 255 trip mid-span in full ramp 2.
Vcb colb0 0 PWL(0 1.7 {265*T} 1.7 {265*T+100n} 0.53 {1767*T} 0.53 {1767*T+100n} 1.2)
Rcb colb0 colb 1k
XB ramp colb outb az1 az2 vbt vb2 vdd 0 comparator_rep mult=255
Cwb outb 0 510f
XBl outb az2 lsb vdd vddl 0 ls_down_rep mult=255
Xib cmpb_a lsb vddl 0 sg13g2_buf_1 m=255
* Allow 1000 operating-point iterations: with the cells in, gmin and source
* stepping both fail at tt.
.option itl1=1000
.include $ROOT/build/bench/column_rep.sp

.save v(ramp) v(vrst_ext) i(vm) v(xramp.nc) v(vdd) v(vddl) v(outb) v(lsl)

.control
tran 1n 28.1u 0 2n
* Interpolate every figure from the vectors in double precision: a .meas
* result keeps only 7 digits, 10 ps on a 20 us time.
let tck = 8.3333333333n
let lsb = 0.0009765625
let tt = time
let vr = v(ramp)
let vp = v(vrst_ext)
let ir = i(vm)
let vl = v(lsl)
let idxv = vector(length(tt))
let np = length(tt)

* releases: pre-ramp, reset window, full ramps 1 and 2, the 64 and 32 ramps
let rel = vector(6)
let rel[0] = 96*tck
let rel[1] = 168*tck
let rel[2] = 505*tck
let rel[3] = 1881*tck
let rel[4] = 3257*tck
let rel[5] = 3353*tck
let rise = vector(2)
let rise[0] = 1849*tck
let rise[1] = 3225*tck

* sampling times
let ta = vector(15)
let j = 0
while j < 6
  let ta[j] = rel[j] + tck
  let ta[j+6] = rel[j] - 0.5n
  let j = j + 1
end
let ta[12] = rel[2] - 2n
let ta[13] = rise[0] - 2n
let ta[14] = rel[3] - 2n
let sv = vector(15)
let sp = vector(15)
let si = vector(15)
let j = 0
while j < 15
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
while j < 6
  let r = abs(sv[j] - sv[0])
  if r > res
    let res = r
  end
  let j = j + 1
end
let reset_residue_lsb = res/lsb

* trips of the live comparator
let vlh = v(vddl)[0]/2
let wend = vector(3)
let wend[0] = 232*tck
let wend[1] = rise[0]
let wend[2] = rise[1]
let trip_v = vector(3)
let trip_t = vector(3)
let trips_live_ok = 1
let j = 0
while j < 3
  let tr = rel[1+j]
  let c = tt ge tr
  let k = vecmin(c*idxv + (1 - c)*np)
  let vstart = vl[k]
  let c = (vl ge vlh) & (tt gt tr) & (tt lt wend[j])
  let k = vecmin(c*idxv + (1 - c)*np)
  if (k ge np) | (vstart ge vlh)
    let trips_live_ok = 0
    let k = np - 1
  end
  let km = k - 1
  let tx = tt[km] + (vlh - vl[km])*(tt[k] - tt[km])/(vl[k] - vl[km])
  let f = (tx - tt[km])/(tt[k] - tt[km])
  let trip_t[j] = tx
  let trip_v[j] = vr[km] + f*(vr[k] - vr[km])
  let j = j + 1
end
* d and span top
let d_lsb = (trip_v[0] - sv[7])/lsb
let d_counts = (trip_t[0] - rel[1])/tck
let span_top_v = vecmax(trip_v[1,2])
let span_rise_v = span_top_v - trip_v[0]

* linearity and current change, both full ramps
let inl_mv = 0
let current_change_pct = 0
let m = 0
while m < 2
  let vlo = sv[8+m] + d_lsb*lsb
  let lv = vector(4)
  let lv[0] = vlo
  let lv[1] = vlo + 0.02
  let lv[2] = vlo + 0.98
  let lv[3] = vlo + 1.0
  let ct = vector(4)
  let j = 0
  while j < 4
    let c = (vr ge lv[j]) & (tt gt rel[2+m])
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
* slope from the second full ramp
let slope_v_per_ms = smean/1000
let vrst_held_v = sv[9]

* trip disturbance
let tq = vector(4)
let tq[0] = rel[2] + tck
let tq[1] = rel[2] + 1057*tck
let tq[2] = rel[3] + tck
let tq[3] = rel[3] + 1057*tck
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
* replicas tripped in ramp 2's span only
let vob = v(outb)
let vhalf = v(vdd)[0]/2
let m1 = (tt gt tq[0]) & (tt lt tq[1])
let m2 = (tt gt tq[2]) & (tt lt tq[3])
let trips_ok = (vecmax(vob*m1) lt vhalf) & (vecmax(vob*m2) gt vhalf)
* counts from the replicas' output edge to the later of the two points
let tdr = tq[2]
let tmp = -1
meas tran tmp when v(outb)=$&vhalf rise=1 td=$&tdr
let trb = tmp
let trip_lead_counts = (tq[3] - trb)/tck
if (trb lt 0) | (trb gt tq[3])
  let trips_ok = 0
end
if trips_ok lt 0.5
  echo "trip disturbance: the replicas did not trip as planned"
  let trip_disturbance_lsb = 9999
  let trip_lead_counts = 9999
end

* ramp current, capacitance and top
let ramp_current_ua = si[9]*1e6
let ramp_cap_pf = si[9]/smean*1e12
let mk = (tt gt rel[3]) & (tt lt rise[1])
let ramp_top_v = vecmax(vr*mk)

* settling after a full ramp
let vheld = sv[10]
let cond = (abs(vr - vheld) gt 0.1*lsb) & (tt gt rise[1]) & (tt lt ta[10])
let ilast = vecmax(cond*idxv)
let settle_ns = (tt[ilast] - rise[1])*1e9
let settle_margin_ns = 32*tck*1e9 - settle_ns

* reset path resistance, from the decay 10 mV to 1 mV above the held level
let lv = vector(2)
let lv[0] = vheld + 0.01
let lv[1] = vheld + 0.001
let ct = vector(2)
let j = 0
while j < 2
  let c = (vr le lv[j]) & (tt gt rise[1])
  let k = vecmin(c*idxv + (1 - c)*np)
  let km = k - 1
  let ct[j] = tt[km] + (lv[j] - vr[km])*(tt[k] - tt[km])/(vr[k] - vr[km])
  let j = j + 1
end
let reset_tau_ns = (ct[1] - ct[0])/ln(10)*1e9
let reset_path_ohm = reset_tau_ns*1e-9/(ramp_cap_pf*1e-12)

* headroom
let vnc = v(xramp.nc)
let c = (vr ge sv[9] + d_lsb*lsb) & (tt gt rel[3])
let k = vecmin(c*idxv + (1 - c)*np)
let vsup = v(vdd)
let source_vsd_v = vsup[k] - vnc[k]
let c = (vr ge span_top_v) & (tt gt rel[3])
let k = vecmin(c*idxv + (1 - c)*np)
let cascode_vsd_top_v = vnc[k] - vr[k]
let lv = vector(2)
let lv[0] = ramp_top_v - 0.02
let lv[1] = ramp_top_v - 0.001
let j = 0
while j < 2
  let c = (vr ge lv[j]) & (tt gt rel[3])
  let k = vecmin(c*idxv + (1 - c)*np)
  let km = k - 1
  let ct[j] = tt[km] + (lv[j] - vr[km])*(tt[k] - tt[km])/(vr[k] - vr[km])
  let j = j + 1
end
let stoptop = 0.019/(ct[1] - ct[0])
let top_current_change_pct = 100*(sbot - stoptop)/smean

* vrst at the pad: sag over a full ramp, return by the next release
let vrst_pad_sag_uv = 1e6*(sp[12] - sp[13])
let vrst_pad_return_uv = 1e6*(sp[14] - sp[12])

if trips_live_ok lt 0.5
  echo "span top: the live comparator did not trip as planned"
  let span_top_v = 9999
  let d_lsb = 9999
end

* waveform for the datasheet plots
wrdata ramp_wave.txt v(ramp) v(vrst_ext)

echo "inl_mv = $&inl_mv"
echo "current_change_pct = $&current_change_pct"
echo "span_top_v = $&span_top_v"
echo "d_lsb = $&d_lsb"
echo "d_counts = $&d_counts"
echo "span_rise_v = $&span_rise_v"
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
echo "trip_lead_counts = $&trip_lead_counts"
.endc
.end
