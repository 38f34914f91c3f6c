* ramp measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* Interpolate every figure from the vectors in double precision: a .meas
* result keeps only 7 digits, 10 ps on a 20 us time.
let tt = time
let vr = v(ramp)
let vp = v(vrst_ext)
let ir = i(vm)
let vl = v(lsl)
let idxv = vector(length(tt))
let np = length(tt)
* A level search that finds no sample returns np: each search clears its
* group's flag, so that group's figures print as 9999.
let lin_ok = 1
let settle_ok = 1
let tau_ok = 1
let head_ok = 1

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
let wend[0] = t_reset_end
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
    if k ge np
      let lin_ok = 0
      let k = np - 1
    end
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
let tq[1] = rel[2] + top_counts*tck
let tq[2] = rel[3] + tck
let tq[3] = rel[3] + top_counts*tck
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
  let trip_shift_lsb = 9999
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
if ilast lt 1
  let settle_ok = 0
end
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
  if k ge np
    let tau_ok = 0
    let k = np - 1
  end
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
if k ge np
  let head_ok = 0
  let k = np - 1
end
let vsup = v(vdd)
let source_vsd_v = vsup[k] - vnc[k]
let c = (vr ge span_top_v) & (tt gt rel[3])
let k = vecmin(c*idxv + (1 - c)*np)
if k ge np
  let head_ok = 0
  let k = np - 1
end
let cascode_vsd_top_v = vnc[k] - vr[k]
let lv = vector(2)
let lv[0] = ramp_top_v - 0.02
let lv[1] = ramp_top_v - 0.001
let j = 0
while j < 2
  let c = (vr ge lv[j]) & (tt gt rel[3])
  let k = vecmin(c*idxv + (1 - c)*np)
  if k ge np
    let head_ok = 0
    let k = np - 1
  end
  let km = k - 1
  let ct[j] = tt[km] + (lv[j] - vr[km])*(tt[k] - tt[km])/(vr[k] - vr[km])
  let j = j + 1
end
let stoptop = 0.019/(ct[1] - ct[0])
let top_current_change_pct = 100*(sbot - stoptop)/smean

* vrst at the pad: sag over a full ramp, return by the next release
let vrst_pad_sag_uv = 1e6*(sp[12] - sp[13])
let vrst_pad_return_uv = 1e6*(sp[14] - sp[12])

* The linearity levels start d above the held level and the headroom points
* sit at d and at the span top, so a missing live trip voids them too.
if trips_live_ok lt 0.5
  echo "span top: the live comparator did not trip as planned"
  let span_top_v = 9999
  let d_lsb = 9999
  let d_counts = 9999
  let span_rise_v = 9999
  let lin_ok = 0
  let head_ok = 0
end
if lin_ok lt 0.5
  echo "linearity: a ramp did not cross its levels"
  let inl_mv = 9999
  let current_change_pct = 9999
  let slope_v_per_ms = 9999
  let ramp_cap_pf = 9999
  let tau_ok = 0
  let head_ok = 0
end
if settle_ok lt 0.5
  echo "settling: the ramp never left the held level after ramp 2"
  let settle_ns = 9999
  let settle_margin_ns = 9999
end
if tau_ok lt 0.5
  echo "reset path: the decay after ramp 2 was not found"
  let reset_tau_ns = 9999
  let reset_path_ohm = 9999
end
if head_ok lt 0.5
  echo "headroom: a ramp 2 level was not found"
  let source_vsd_v = 9999
  let cascode_vsd_top_v = 9999
  let top_current_change_pct = 9999
end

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
