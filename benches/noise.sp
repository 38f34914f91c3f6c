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
* The other 255 columns' sinks: their gates are most of vbn's and vbnc's load
* (about 16 pF), which filters the bias noise that reaches this sink. Their
* column line follows this one's level, so they sit at its operating point.
Xsr rcol vbn vbnc 0 colsink_rep mult=255
Ercol rcol 0 col 0 1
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
* replica sinks, from make replica
.include $ROOT/build/bench/column_rep.sp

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
.endc
.include $ROOT/benches/lib/noise_gain_measure.sp
.control
* output noise, referred to the column line by the gain at 10 kHz
noise v(out) Vac dec 20 10 1g
* a mid-scale pixel's reset and signal crossings at M = 1, in clocks: the
* first windows' openings 369 apart, and 512 counts of signal
set dt_clocks = 881
.endc
.include $ROOT/benches/lib/noise_column_measure.sp
.control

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
* d, and the reset window's opening to the signal window's at M = 1 (96 + 32 +
* 1 + 60 + 180 clocks)
set ramp_d = 59
set ramp_spacing = 369
.endc
.include $ROOT/benches/lib/ramp_noise.sp
.end
