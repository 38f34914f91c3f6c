* ramp drift measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
let tt = time
let np = length(tt)
let idxv = vector(np)
let vr = v(ramp)
let vc = v(rr_l)
let vp = v(vrst_ext)
let ir = i(vm)
let vbias = v(vdd) - v(vbp)
let vcasc = v(vdd) - v(vbpc)
let vh = v(vddl)[0]/2

* windows: every release of ramp_rst (logic level) to its next rise
let nexp = 2*m_cms + 1
let nroom = nexp + 4
let rel = vector(nroom)
let fin = vector(nroom)
let nw = 0
let windows_ok = 1
let tprev = -1
let more = 1
while more > 0.5
  let c = (vc lt vh) & (tt gt tprev)
  let k = vecmin(c*idxv + (1 - c)*np)
  if k ge np
    let more = 0
  else
    if k lt 1
      let windows_ok = 0
      let k = 1
    end
    let km = k - 1
    let tr = tt[k]
    if vc[k] ne vc[km]
      let tr = tt[km] + (vh - vc[km])*(tt[k] - tt[km])/(vc[k] - vc[km])
    end
    let c = (vc gt vh) & (tt gt tr)
    let k = vecmin(c*idxv + (1 - c)*np)
    if k ge np
      let te = tt[np - 1]
      let more = 0
    else
      let km = k - 1
      let te = tt[k]
      if vc[k] ne vc[km]
        let te = tt[km] + (vh - vc[km])*(tt[k] - tt[km])/(vc[k] - vc[km])
      end
    end
    if nw lt nroom
      let rel[nw] = tr
      let fin[nw] = te
    end
    let nw = nw + 1
    let tprev = te
  end
end

* The pre-ramp, m_cms reset windows, then m_cms full ramps, a full ramp being
* one that reaches the slope span's end inside its window.
if nw ne nexp
  echo "windows: $&nw releases of ramp_rst, expected $&nexp"
  let windows_ok = 0
  let nw = nexp
end
let wlen = (fin - rel)/tck
let j = 0
while j lt nexp
  let is_full = wlen[j] gt (slope_b + 1)
  if (j le m_cms) & is_full
    let windows_ok = 0
  end
  if (j gt m_cms) & (is_full lt 0.5)
    let windows_ok = 0
  end
  let j = j + 1
end
if windows_ok lt 0.5
  echo "windows: not a pre-ramp, $&m_cms reset windows and $&m_cms full ramps"
end

* ramp samples: start, slope span ends and the quiet point before each release
let ns = 4*m_cms
let ta = vector(ns)
let j = 0
while j lt m_cms
  let t0 = rel[m_cms + 1 + j]
  let ta[4*j] = t0 + tck
  let ta[4*j + 1] = t0 + slope_a*tck
  let ta[4*j + 2] = t0 + slope_b*tck
  let ta[4*j + 3] = t0 - 2n
  let j = j + 1
end
let sv = vector(ns)
let sp = vector(ns)
let si = vector(ns)
let sb = vector(ns)
let sc = vector(ns)
let j = 0
while j lt ns
  let c = tt ge ta[j]
  let k = vecmin(c*idxv + (1 - c)*np)
  if (k ge np) | (k lt 1)
    let windows_ok = 0
    let k = np - 1
  end
  let km = k - 1
  let f = (ta[j] - tt[km])/(tt[k] - tt[km])
  let sv[j] = vr[km] + f*(vr[k] - vr[km])
  let sp[j] = vp[km] + f*(vp[k] - vp[km])
  let si[j] = ir[km] + f*(ir[k] - ir[km])
  let sb[j] = vbias[km] + f*(vbias[k] - vbias[km])
  let sc[j] = vcasc[km] + f*(vcasc[k] - vcasc[km])
  let j = j + 1
end

* slope and start of each full ramp against the first
let slope = vector(m_cms)
let start = vector(m_cms)
let ramp_ok = 1
let j = 0
while j lt m_cms
  let slope[j] = (sv[4*j + 2] - sv[4*j + 1])/(slope_b - slope_a)
  let start[j] = sv[4*j]
  if slope[j] le 0
    let ramp_ok = 0
    let slope[j] = 1
  end
  let j = j + 1
end
let slope_rel = 1024*(slope/slope[0] - 1)
let start_rel = (start - start[0])/lsb
let j = 0
while j lt m_cms
  let jj = j + 1
  let s_uv = 1e6*slope[j]
  let d_lsb = slope_rel[j]
  let st = start[j]
  let st_lsb = start_rel[j]
  echo "full ramp $&jj: start_v = $&st slope_uv_per_count = $&s_uv slope_change_lsb = $&d_lsb start_change_lsb = $&st_lsb"
  let j = j + 1
end
let last = m_cms - 1
let slope_change_lsb = slope_rel[last]
let slope_drift_lsb = vecmax(abs(slope_rel))
let start_change_lsb = start_rel[last]
let start_drift_lsb = vecmax(abs(start_rel))
let slope_v_per_ms = slope[0]/tck/1000

* the ramp's surroundings before the first and the last full ramp
let pad_change_uv = 1e6*(sp[4*last + 3] - sp[3])
let current_change_ppm = 1e6*(si[4*last + 3]/si[3] - 1)
let vbp_change_uv = 1e6*(sb[4*last + 3] - sb[3])
let vbpc_change_uv = 1e6*(sc[4*last + 3] - sc[3])

* live columns: each window's crossing, the ramp level there and A - B at its
* opening
let nwin = 2*m_cms
let cross = vector(nlive*nwin)
let trip = vector(nlive*nwin)
let ab = vector(nlive*nwin)
let col_ok = vector(nlive)
if windows_ok gt 0.5
  let i = 0
  foreach o $live
    let ii = i + 1
    let vl = v($o)
    let va = v($side_a[$&ii])
    let vb = v($side_b[$&ii])
    let col_ok[i] = 1
    let w = 0
    while w lt nwin
      let ww = w + 1
      let t0 = rel[w + 1]
      let c = tt ge t0
      let k = vecmin(c*idxv + (1 - c)*np)
      if (k ge np) | (k lt 1)
        let col_ok[i] = 0
        let k = np - 1
      end
      let km = k - 1
      let f = (t0 - tt[km])/(tt[k] - tt[km])
      let ab[i*nwin + w] = 1000*((va[km] + f*(va[k] - va[km])) - (vb[km] + f*(vb[k] - vb[km])))
      if vl[km] ge vh
        echo "column $&ii: output high at the opening of window $&ww"
        let col_ok[i] = 0
      end
      let c = (vl ge vh) & (tt gt t0) & (tt lt fin[w + 1])
      let k = vecmin(c*idxv + (1 - c)*np)
      if k ge np
        echo "column $&ii: no crossing in window $&ww"
        let col_ok[i] = 0
        let k = np - 1
      end
      let km = k - 1
      let tx = tt[k]
      if vl[k] ne vl[km]
        let tx = tt[km] + (vh - vl[km])*(tt[k] - tt[km])/(vl[k] - vl[km])
      end
      let f = (tx - tt[km])/(tt[k] - tt[km])
      let cross[i*nwin + w] = (tx - t0)/tck
      let trip[i*nwin + w] = vr[km] + f*(vr[k] - vr[km])
      let cx = cross[i*nwin + w]
      let abw = ab[i*nwin + w]
      echo "window $&ww column $&ii: cross = $&cx ab_mv = $&abw"
      let w = w + 1
    end
    let i = i + 1
  end
end

* Split each column's drift over the full ramps into the part that the ramp's
* own start and slope explain and the rest, which is the comparator's.
let reset_change_counts = vector(nlive)
let cross_change_counts = vector(nlive)
let ramp_part_counts = vector(nlive)
let cmp_part_counts = vector(nlive)
let trip_change_lsb = vector(nlive)
let ab_change_mv = vector(nlive)
let i = 0
while i lt nlive
  let ii = i + 1
  let rf = i*nwin
  let sf = i*nwin + m_cms
  let sl = i*nwin + nwin - 1
  let cross_pred = 1 + ((cross[sf] - 1)*slope[0] - (start[last] - start[0]))/slope[last]
  let reset_change_counts[i] = cross[sf - 1] - cross[rf]
  let cross_change_counts[i] = cross[sl] - cross[sf]
  let ramp_part_counts[i] = cross_pred - cross[sf]
  let cmp_part_counts[i] = cross[sl] - cross_pred
  let trip_change_lsb[i] = (trip[sl] - trip[sf])/lsb
  let ab_change_mv[i] = ab[sl] - ab[sf]
  if (col_ok[i] lt 0.5) | (windows_ok lt 0.5)
    let reset_change_counts[i] = 9999
    let cross_change_counts[i] = 9999
    let ramp_part_counts[i] = 9999
    let cmp_part_counts[i] = 9999
    let trip_change_lsb[i] = 9999
    let ab_change_mv[i] = 9999
  end
  if ramp_ok lt 0.5
    let ramp_part_counts[i] = 9999
    let cmp_part_counts[i] = 9999
  end
  let x = reset_change_counts[i]
  echo "reset_change_counts_$&ii = $&x"
  let x = cross_change_counts[i]
  echo "cross_change_counts_$&ii = $&x"
  let x = ramp_part_counts[i]
  echo "ramp_part_counts_$&ii = $&x"
  let x = cmp_part_counts[i]
  echo "cmp_part_counts_$&ii = $&x"
  let x = trip_change_lsb[i]
  echo "trip_change_lsb_$&ii = $&x"
  let x = ab_change_mv[i]
  echo "ab_change_mv_$&ii = $&x"
  let i = i + 1
end
let cross_ok = vecmin(col_ok)

if windows_ok lt 0.5
  let ramp_ok = 0
  let pad_change_uv = 9999
  let current_change_ppm = 9999
  let vbp_change_uv = 9999
  let vbpc_change_uv = 9999
end
if ramp_ok lt 0.5
  echo "ramp drift: a full ramp is missing or does not rise"
  let slope_change_lsb = 9999
  let slope_drift_lsb = 9999
  let start_change_lsb = 9999
  let start_drift_lsb = 9999
  let slope_v_per_ms = 9999
end

echo "slope_change_lsb = $&slope_change_lsb"
echo "slope_drift_lsb = $&slope_drift_lsb"
echo "start_change_lsb = $&start_change_lsb"
echo "start_drift_lsb = $&start_drift_lsb"
echo "slope_v_per_ms = $&slope_v_per_ms"
echo "pad_change_uv = $&pad_change_uv"
echo "current_change_ppm = $&current_change_ppm"
echo "vbp_change_uv = $&vbp_change_uv"
echo "vbpc_change_uv = $&vbpc_change_uv"
echo "cross_ok = $&cross_ok"
.endc
