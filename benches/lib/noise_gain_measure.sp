* column gains for the noise estimate, from the ac run
* Keep a line above .control, or ngspice cuts each ' $variable' below as a
* netlist comment (its comment pass starts at a file's second line).
.control
let h0 = v(out)/v(col)
let hcol = mag(h0)
let ha = mag(v(xc.a)/v(col))
let hst = mag(v(out)/v(xc.pout))
let alpha = -1
let g0 = -1
let gst0 = -1
meas ac alpha find ha at=10e3
meas ac g0 find hcol at=10e3
meas ac gst0 find hst at=10e3
let gst3 = gst0 / sqrt(2)
let f3st = -1
meas ac f3st when hst=$&gst3 fall=1
let tau_ns = 1e9 / (2 * pi * f3st)
let h0mag = hcol
* a gain that is not found or is zero voids every figure of the estimate
let gains_ok = (alpha gt 0) & (g0 gt 0) & (f3st gt 0)
if gains_ok lt 0.5
  echo "noise measure: a gain or stage2's corner was not found"
  let tau_ns = 9999
end
.endc
