* pier-slope: preamp (per column)
* Auto-zeroed PMOS-input differential preamp.
*   a    : summing node A (ramp via Cr, column via Cp); non-inverting for the
*          comparator, inverting for this stage: a up -> out down
*   b    : reference node B (held on Cb)
*   out  : output, drives the stage2 hold cap
*   az1  : 0/vdd, high = auto-zero (a tied to out, b tied to the mirror diode)
*   vbt  : tail line, gate of a PMOS unit (W=4u L=2u) at 1 uA
* Topology: PMOS pair with PMOS cascodes on both drains, so the A-side
* drain (node da) stays put when out swings at a trip and charge kicked
* back into A through Cgd is small. NMOS load: diode m3 on the B side,
* mirrored 7/8 into out (m4) with a 1/8 diode (m6) on out, so out is a
* gm-defined node of about 1/(gm3/8): gain about 11, pole near 10 MHz,
* well above the stage2 band limit, and the stage never rails hard near
* a crossing (the crossing sees the same trajectory at every level).
* In auto-zero a=out and b=oB: both inputs sit at one NMOS Vgs (~0.9 V)
* and the pair's offset is stored on A-B.
* Junction areas: W x 0.4 um stripes, perimeter 2(W + 0.4 um).
.subckt preamp a b out az1 vbt vdd vss
* tail: 6 uA = 6 PMOS units (W=4u L=2u each) on vbt, under a cascode
* (gate vc2): the tail node t follows the inputs (it drops ~0.4 V at a
* 1.0 V pixel transfer and rises ~0.1 V at a trip), and without the
* cascode the tail's gate-drain overlap put that on the shared vbt line
XMT t0 vbt vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=9.6p ad=9.6p ps=48.8u pd=48.8u
XMTC t vc2 t0 vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u
* input pair: W/L = 8, moderate inversion at 3 uA (gm ~32 uS) for white
* noise; 8 um2 of gate keeps the 1/f corner near 70 kHz while C_A stays
* small for alpha; bulk on the tail node (no body effect, more headroom)
XMA da a t t sg13_hv_pmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMB db b t t sg13_hv_pmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
* cascodes: hold da and db still; W/L = 8 (Vsg ~0.78 V) puts da about
* 0.45 V above out and 0.3 V below t, both devices saturated; short L
* keeps their pole (gm/C at da) near 200 MHz
XMCA out vcas da t sg13_hv_pmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
XMCB ob vcas db t sg13_hv_pmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
* NMOS load, L=4u (low gm against the pair for noise, Vgs ~0.9 V):
* m3 diode 3 uA; m4 mirrors 7/8 of it into out; m6 diode takes the other 1/8
XM3 ob ob vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM4 out ob vss vss sg13_hv_nmos w=3.5u l=4u ng=1 as=1.4p ad=1.4p ps=7.8u pd=7.8u
XM6 out out vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* cascode gates: 0.125 uA (W=1u L=4u on vbt, 1/8 of a unit) through two
* stacked NMOS diodes. vcas (bottom, wide, weak inversion): ~0.35 V below
* the load's Vgs, both NMOS Vgs, so they track over corners. vc2 (top):
* ~1.25 V, puts the tail cascode's source ~0.9 V below vdd (tail saturated
* down to vdd = 3.0 V) and keeps the cascode saturated while t stays
* below ~1.9 V
XMVP vc2 vbt vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMVN2 vc2 vc2 vcas vss sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMVN vcas vcas vss vss sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
* clamp: once the pair has switched (A far above its trip) m4 would pull
* out to 0 V; this follower (gate on db, ~1.5 V then) holds out near
* 0.35 V, so the stage2 gate behind the hold cap never falls below ground
* (where its off switch would leak) and the A switch keeps its source
* well above its gate (low leakage from A). Near a trip db - out is only
* ~0.5 V: the clamp is off (below 1 nA against 3 uA in out).
XMCL vdd db out vss sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* auto-zero switches, minimum size (least charge), equal on A and B so
* their charge and leakage match
XSA a az1 out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSB b az1 ob vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* estimated wire loads (plain C)
Cw_out out vss 2f
Cw_t t vss 1f
.ends preamp
