* pier-slope: stage2 (per column)
* Band-limited common-source second stage with its own auto-zero.
*   in  : preamp output (falls when the ramp crosses)
*   out : comparator output, 0..vdd, rises when the ramp crosses
*   az2 : 0/vdd, high = auto-zero (gate tied to drain)
*   vb2 : bias line, gate of an NMOS unit (W=2u L=2u) at 1 uA; it sets the
*         current of this column's own load reference (see below)
* in -> hold cap ch -> NMOS gate g; az2 ties g to out, so ch stores the
* preamp's output level (with the preamp's residual offset and its az1
* charge) against this stage's own Vgs. The output node's resistance
* (ro of m2n and m2p) and capacitance set the band limit, tau ~ 30 ns.
.subckt stage2 in out az2 vb2 vdd vss
* hold cap: two 8x8 um units (~195 fF); the az2 switch's charge and any
* leakage at g move g by Q/C, and g error divides by the preamp gain
* (~12) and alpha (0.39-0.48) back to the ramp; g on the top plates, in on the bottom
XCH1 g in cap_cmim w=8u l=8u
XCH2 g in cap_cmim w=8u l=8u
* gain device: W/L = 1 at 2 uA; L=0.8u sets ro (the output resistance,
* ~2.5 MOhm with the load): gain ~50, and with the drains, the wire and the
* level shifter's input on out, tau 27-36 ns over the corners (cmp_delay);
* small W keeps the Miller load on the preamp small
XM2N out g vss vss sg13_hv_nmos w=0.8u l=0.8u ng=1 as=0.32p ad=0.32p ps=2.4u pd=2.4u
* load: 2 uA, a PMOS of two units (W=4u L=2u) on a local gate lb, mirrored
* from a local diode. The column's own reference: when out swings rail to
* rail, m2p's gate-drain overlap and its channel (saturation to triode) move
* about 6 fC, and on a line shared by 256 columns that charge made a dip of
* 35 mV and moved a later-tripping column's code by up to 4 LSB (cmp_kick
* bench; see the note on the shared vb2 line). Here the charge lands on lb,
* held by this column's diode (1/gm ~ 60 kOhm, ~0.1 pF: back in ~10 ns),
* and reaches the shared line only through m2s's drain overlap.
XM2P out lb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
* local diode: one PMOS unit at 1 uA (mirror ratio 2 into m2p)
XM2R lb lb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* its 1 uA: one NMOS unit (W=2u L=2u) on vb2, the bias block's NMOS line
XM2S lb vb2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* auto-zero switch, minimum size: its channel charge lands on g
XS2 g az2 out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends stage2
