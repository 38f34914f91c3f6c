* pier-slope: stage2 (per column)
* Band-limited common-source second stage with its own auto-zero.
*   in  : preamp output (falls when the ramp crosses)
*   out : comparator output, 0..vdd, rises when the ramp crosses
*   az2 : 0/vdd, high = auto-zero (gate tied to drain)
*   vb2 : load line, gate of a PMOS unit (W=4u L=2u) at 1 uA
* in -> hold cap ch -> NMOS gate g; az2 ties g to out, so ch stores the
* preamp's output level (with the preamp's residual offset and its az1
* charge) against this stage's own Vgs. The output node's resistance
* (ro of m2n and m2p) and capacitance set the band limit, tau ~ 35 ns.
.subckt stage2 in out az2 vb2 vdd vss
* hold cap: two 8x8 um units (~195 fF); the az2 switch's charge and any
* leakage at g move g by Q/C, and g error divides by the preamp gain
* (~10) and alpha (~0.46) back to the ramp; bottom plates on the driven side
XCH1 in g cap_cmim w=8u l=8u
XCH2 in g cap_cmim w=8u l=8u
* gain device: L=1u gives ro ~4 MOhm at 2 uA, so gain ~100 and the output
* pole lands near 35 ns with ~9 fF on out; W=1u keeps the Miller load on
* the preamp small
XM2N out g vss vss sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* load: 2 uA = 2 PMOS units (W=4u L=2u) on vb2
XM2P out vb2 vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
* kick cancellation on vb2: when out swings rail to rail the load m2p goes
* between saturation and triode and its gate charge moves by ~6 fC, which
* all columns would dump on the shared vb2 line. m2pd is an exact replica
* of m2p (same line, same L, W tuned to 7u against the kick bench at tt) whose drain swings the other way (outb, a
* small inverter on out), so the net charge into vb2 per edge is near
* zero. It draws 2 uA only while out is high; the inverter is long and
* narrow so its crossing current stays small (it sees out ~0.8 V in
* auto-zero: NMOS W/L 1/10 keeps that current near 0.1 uA).
XMIP outb out vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMIN outb out vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM2PD outb vb2 vdd vdd sg13_hv_pmos w=7u l=2u ng=1 as=2.8p ad=2.8p ps=14.8u pd=14.8u
* auto-zero switch, minimum size: its channel charge lands on g
XS2 g az2 out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* estimated wire loads (plain C)
Cw_out out vss 2f
Cw_g g vss 0.5f
.ends stage2
