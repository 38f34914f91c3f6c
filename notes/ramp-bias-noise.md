# Ramp: the bias mirror's noise at full scale

Seen: bench noise with the ramp block on the bias lines (its output held at
1.74 V by a source, the current noise read through it). The ramp current's
noise is 3.6-3.7 nA/rtHz at 10 Hz and 116-118 pA/rtHz at 10 kHz over the four
corners. On the ramp line (498-605 pF) and with the row's windows at M = 1 it
adds, to one result, 21-27 uV at dark, 259-313 uV at mid-scale and 480-578 uV
at full scale counted from 10 Hz (192-235 and 334-405 uV from 1 kHz). At full
scale that is more than the column and comparator give (257-317 uV,
noise.input_uv), whose row does not cover the ramp.

Cause: the source is 60 units on vbp, so the 1 uA diode on vbp and the iref
mirror behind it reach the ramp 60 times in current (3600 times in power),
while the source's own 60 units add only as their square root. The 2 pF on
vbp and vbpc cuts that noise only above a few MHz, where the windows' weight
has already fallen, so it does little. A crossing d + code counts after the
release carries the integral of that current over its window; the reset
window is short (d), the signal window long, so the low-frequency part is a
slope error shared by every column of the row and does not average with M.
At dark both windows are d long and the part cancels to 21-27 uV.

Fix: none in this design, since the specification's noise row is the column
and comparator's and the ramp's part is printed apart as an estimate
(ramp_dark_uv, ramp_mid_uv, ramp_full_uv). Cutting it needs a quieter source
bias (a larger diode and mirror area for the 1/f part, degeneration, or vbp
sampled on a hold capacitor for the row), which is work beyond the
specification.
