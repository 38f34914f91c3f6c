.subckt stage2 in out az2 vb2 lb vc2 vdd vss
* hold cap: two 8x8 um units (~195 fF); the az2 switch's charge and any leakage
* at g move g by Q/C, and a g error divides by the preamp gain (~12) and alpha
* (about 0.4-0.48) back to the ramp. g on the top plates, in on the bottom.
XCH1 g in cap_cmim w=8u l=8u
XCH2 g in cap_cmim w=8u l=8u

* gain device: W/L about 1 at 2.6 uA; L=0.9u sets ro (the output resistance,
* ~2.5 MOhm with the load): gain ~50, and with the drains, the wire and the
* level shifter's input on out, tau 26-41 ns over the corners and crossings
* (cmp_delay); small W keeps the Miller load on the preamp small
XM2N out g vss vss sg13_hv_nmos w=0.8u l=0.9u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* load: 2.6 uA, two PMOS units on the local gate lb. A rail-to-rail swing of
* out moves about 6 fC through m2p's gate-drain overlap and channel, and the
* preamp's limiters on lb move it at each trip, so the gate is held by this
* column's own diode (1/gm ~ 50 kOhm, ~0.15 pF: back in ~10 ns), not by a
* shared line.
XM2P out lb vdd vdd sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* local diode: one PMOS unit at 1.3 uA (mirror ratio 2 into m2p)
XM2R lb lb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* its 1.3 uA: an NMOS on vb2 under a cascode (gate vc2), which keeps lb's
* swing off the shared vb2; 255 trips there would move every other column's
* stage2 (kick_shift). W = 2.4u at its low drain voltage gives the current
* that sets stage2_tau at ss_hot; the cascode's 2u/1u holds lbs near 0.45 V.
XM2S lbs vb2 vss vss sg13_hv_nmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XM2C lb vc2 lbs vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* auto-zero switch, minimum size: its channel charge lands on g
XS2 g az2 out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends stage2
