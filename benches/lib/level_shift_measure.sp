* level shifter measurement
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
* The deck gives the row times tc, tpr, tgap, twin, trst and taz. A missing
* edge, or a delay or edge that is not positive, prints its figures as 9999.
meas tran vd find v(vdd) at=1n
meas tran vl find v(vddl) at=1n
let uh = vd/2
let u1 = vd/10
let u9 = 0.9*vd
let lh = vl/2
let l1 = vl/10
let l9 = 0.9*vl

* ls_up: delay (50% to 50%) and 10-90% edge of every line, falls then rises
set up_lines = ( rst az1 az2 )
set up_names = ( r a b )
set up_ins = ( rst_l az1_l az2_l )
set up_outs = ( ramp_rst az1 az2 )
set up_bad = 0
let up_delay = vector(3)
let up_edge = vector(3)
let k = 0
foreach line $up_lines
  let kk = k + 1
  set p = $up_names[$&kk]
  set in = $up_ins[$&kk]
  set out = $up_outs[$&kk]
  let {$p}i_f = -1
  let {$p}o_f = -1
  let {$p}e_f9 = -1
  let {$p}e_f1 = -1
  let {$p}i_r = -1
  let {$p}o_r = -1
  let {$p}e_r1 = -1
  let {$p}e_r9 = -1
  meas tran {$p}i_f when v($in)=$&lh fall=1
  meas tran {$p}o_f when v($out)=$&uh fall=1
  meas tran {$p}e_f9 when v($out)=$&u9 fall=1
  meas tran {$p}e_f1 when v($out)=$&u1 fall=1
  meas tran {$p}i_r when v($in)=$&lh rise=1
  meas tran {$p}o_r when v($out)=$&uh rise=1
  meas tran {$p}e_r1 when v($out)=$&u1 rise=1
  meas tran {$p}e_r9 when v($out)=$&u9 rise=1
  let dfall = {$p}o_f - {$p}i_f
  let drise = {$p}o_r - {$p}i_r
  let efall = {$p}e_f1 - {$p}e_f9
  let erise = {$p}e_r9 - {$p}e_r1
  let up_delay[k] = 1e9*max(dfall, drise)
  let up_edge[k] = 1e9*max(efall, erise)
  let missing = ({$p}i_f lt 0) | ({$p}o_f lt 0) | ({$p}e_f9 lt 0) | ({$p}e_f1 lt 0)
  let missing = missing | ({$p}i_r lt 0) | ({$p}o_r lt 0) | ({$p}e_r1 lt 0) | ({$p}e_r9 lt 0)
  let missing = missing | (dfall le 0) | (drise le 0) | (efall le 0) | (erise le 0)
  if missing
    echo "level_shift measure: ls_up on $line, an edge is missing or out of order"
    set up_bad = 1
    let up_delay[k] = 9999
    let up_edge[k] = 9999
  end
  let k = k + 1
end
let up_delay_ns = max(up_delay[0], max(up_delay[1], up_delay[2]))
let up_edge_ns = max(up_edge[0], max(up_edge[1], up_edge[2]))

* levels: high just before the first fall, low at the pre-ramp's end
* (ramp_rst) and just before the window (az1, az2)
let th = tpr - 1n
let trl = tgap - 1n
let tlo = twin - 1n
meas tran rh find v(ramp_rst) at=$&th
meas tran ah find v(az1) at=$&th
meas tran bh find v(az2) at=$&th
meas tran rl find v(ramp_rst) at=$&trl
meas tran al find v(az1) at=$&tlo
meas tran bl find v(az2) at=$&tlo
let up_high_v = vd - min(rh, min(ah, bh))
let up_low_v = max(rl, max(al, bl))
if $up_bad ne 0
  let up_delay_ns = 9999
  let up_edge_ns = 9999
  let up_high_v = 9999
  let up_low_v = 9999
end

* ls_down: 10-90% edges of the trip and of the fall at the ramp's reset
foreach name ci_r ce_r1 ce_r9 ce_f9 ce_f1
  let $name = -1
end
let tw = twin
meas tran ci_r when v(xc.cmp_o)=$&uh rise=1 td=$&tw
meas tran ce_r1 when v(out)=$&l1 rise=1 td=$&tw
meas tran ce_r9 when v(out)=$&l9 rise=1 td=$&tw
let tr = trst
meas tran ce_f9 when v(out)=$&l9 fall=1 td=$&tr
meas tran ce_f1 when v(out)=$&l1 fall=1 td=$&tr
let down_edge_ns = 1e9*max(ce_r9 - ce_r1, ce_f1 - ce_f9)
let trip_counts = (ci_r - twin)/tc

* count boundary: ls_down's rising output to the counter's first cell output,
* and the ramp release's cell input to its output (rst_l), all at vddl/2
* The model's time starts at the release reaching ls_up, so its clock edge is
* the release cell's delay earlier. The clock and the cell output reach the
* logic through alike bridges: an edge the sum of both delays before a clock
* edge is counted in the next count.
let co_r = -1
let cb_r = -1
let cr_f = -1
meas tran co_r when v(out)=$&lh rise=1 td=$&tw
meas tran cb_r when v(cin)=$&lh rise=1 td=$&tw
meas tran cr_f when v(rr_a)=$&lh fall=1
let cell_delay_ns = 1e9*(cb_r - co_r)
let release_delay_ns = 1e9*(ri_f - cr_f)
let count_boundary_ns = cell_delay_ns + release_delay_ns
if (co_r lt 0) | (cb_r le co_r)
  echo "level_shift measure: the counter's first cell input, no edge after ls_down's"
  let cell_delay_ns = 9999
  let count_boundary_ns = 9999
end
if (cr_f lt 0) | (ri_f le cr_f)
  echo "level_shift measure: the release cell, no edge or its output first"
  let release_delay_ns = 9999
  let count_boundary_ns = 9999
end
let tdh = trst - 1n
let tdl = taz - 1n
meas tran dh find v(out) at=$&tdh
meas tran dl find v(out) at=$&tdl
let down_high_v = vl - dh
let down_low_v = dl
let missing = (ci_r lt 0) | (ce_r1 lt 0) | (ce_r9 lt 0) | (ce_f9 lt 0) | (ce_f1 lt 0)
let missing = missing | (ce_r9 le ce_r1) | (ce_f1 le ce_f9) | (ce_f9 le ce_r9)
if missing
  echo "level_shift measure: ls_down, the trip or its fall is missing or out of order"
  let down_edge_ns = 9999
  let trip_counts = 9999
  let down_high_v = 9999
  let down_low_v = 9999
end

let shown = up_delay[0]
echo "up_delay_rst_ns = $&shown"
let shown = up_edge[0]
echo "up_edge_rst_ns = $&shown"
let shown = up_delay[1]
echo "up_delay_az1_ns = $&shown"
let shown = up_edge[1]
echo "up_edge_az1_ns = $&shown"
let shown = up_delay[2]
echo "up_delay_az2_ns = $&shown"
let shown = up_edge[2]
echo "up_edge_az2_ns = $&shown"
echo "up_delay_ns = $&up_delay_ns"
echo "up_edge_ns = $&up_edge_ns"
echo "up_high_v = $&up_high_v"
echo "up_low_v = $&up_low_v"
echo "trip_counts = $&trip_counts"
echo "down_edge_ns = $&down_edge_ns"
echo "down_high_v = $&down_high_v"
echo "down_low_v = $&down_low_v"
echo "cell_delay_ns = $&cell_delay_ns"
echo "release_delay_ns = $&release_delay_ns"
echo "count_boundary_ns = $&count_boundary_ns"
.endc
