* pier-slope: preamp (per column)
* Auto-zeroed PMOS-input differential preamp.
*   a    : summing node A (ramp via Cr, column via Cp); non-inverting for the
*          comparator, inverting for this stage: a up -> out down
*   b    : reference node B (held on Cb)
*   out  : output, drives the stage2 hold cap
*   az1  : 0/vdd, high = auto-zero (a tied to out, b tied to the mirror diode)
*   vbt  : tail line, gate of a PMOS unit (W=4u L=2u) at 1 uA
* Topology: PMOS pair, each drain on its own NMOS diode (no cascodes), so
* neither input device leaves saturation: its drain sits at one NMOS Vgs
* (0.75-0.96 V in a scratch run at tt) while its gate falls to 0.29 V,
* 0.65 V below its auto-zero level (column step 1.17 V).
* (The earlier pair had a PMOS cascode on the A drain into out; far below
* its trip A's device sat in triode under that cascode and loaded the ramp
* with 4.4 fF more per column: notes/preamp-a-triode.md.)
* Output: B's diode (m3) is mirrored 7/8 into out as a sink (m4), A's
* diode (m3a) is mirrored 1:1 into a PMOS diode (m8) and back 1:1 into out
* as a source (m7), with a 1/8 diode (m6) on out. a up -> A's current down
* -> less source into out -> out down (inverting for a, as before). out is
* a gm-defined node of about 1/(gm3/8): gain 11.6-12.1 (cmp_delay). Kick into A: out
* reaches A only through the off az switch (A's drain is a fixed diode).
* In auto-zero a=out and b=ob: both inputs sit at one NMOS Vgs (~0.9 V)
* and the pair's offset is stored on A-B.
* Junction areas: W x 0.4 um stripes, perimeter 2(W + 0.4 um).
.subckt preamp a b out az1 vbt vdd vss
* tail: 6 uA = 6 PMOS units (W=4u L=2u each) on vbt, under a cascode
* (gate vc2): the tail node t follows the inputs (it drops ~0.4 V at a
* 1.0 V pixel transfer and rises ~0.1 V at a trip), and without the
* cascode the tail's gate-drain overlap put that on the shared vbt line
XMT t0 vbt vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=9.6p ad=9.6p ps=48.8u pd=48.8u
XMTC t vc2 t0 vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.8p ad=4.8p ps=24.8u pd=24.8u
* input pair: W/L = 12 at 3 uA (moderate to weak inversion) for white noise
* against the six NMOS/PMOS load devices; short L keeps the gate area at
* 3 um2: far below its trip the tail node follows A and bootstraps A's Cgs
* out, at the trip only half, so the column's ramp-side load changes with
* the gate area (scratch run at tt: 3.7 fF swing at 8 um2, 1.6 fF at 3 um2);
* bulk on the tail node (no body effect, more headroom)
XMA da a t t sg13_hv_pmos w=6u l=0.5u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
XMB ob b t t sg13_hv_pmos w=6u l=0.5u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* B side NMOS load, L=4u (low gm against the pair for noise, Vgs ~0.9 V):
* m3 diode 3 uA; m4 mirrors 7/8 of it into out; m6 diode takes the other 1/8
XM3 ob ob vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM4 out ob vss vss sg13_hv_nmos w=3.5u l=4u ng=1 as=1.4p ad=1.4p ps=7.8u pd=7.8u
XM6 out out vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* A side: diode m3a and its 1:1 mirror m5, as m3 (W/L = 1, L=4u, Vgs
* ~0.9 V, low gm for noise; with L=2u the preamp's input noise rose from
* 317 to 403 uV at tt). Pole at da ~50 MHz, above the az1 loop's crossover
XM3A da da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM5 pm da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* PMOS 1:1 mirror of A's current into out: W/L = 0.25 at 3 uA, strong
* inversion (low gm per uA, so little noise current; headroom is free on
* this side: out stays 1 V below pm); small gates keep its pole high
XM8 pm pm vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM7 out pm vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* tail cascode gate: 0.125 uA (W=1u L=4u on vbt, 1/8 of a unit) through two
* stacked NMOS diodes (vcas at the bottom, ~0.55 V, wide, weak inversion).
* vc2 ~1.25 V puts the tail cascode's source ~0.9 V below vdd (tail
* saturated down to vdd = 3.0 V) and keeps it saturated while t stays
* below ~1.9 V
XMVP vc2 vbt vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMVN2 vc2 vc2 vcas vss sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMVN vcas vcas vss vss sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u
* clamp: once the pair has switched (A far above its trip) m4 would pull
* out to 0 V; this follower (gate on vc2, ~1.25 V) holds it up, so the
* stage2 gate behind the hold cap stays off ground (where its off switch
* would leak) and the A switch keeps its source above its gate. W/L = 4:
* scratch run at tt, out 0.40 V after a trip (0.19 V with W=1u L=2u, and
* then the offset bench's droop at ff_hot was 0.45 LSB: A leaked through
* its switch). Near a trip out sits at one NMOS Vgs, ~0.35 V above
* vc2 - Vt: the clamp is off.
XMCL vdd vc2 out vss sg13_hv_nmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* auto-zero switches, minimum size (least charge), equal on A and B so
* their charge and leakage match
XSA a az1 out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSB b az1 ob vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
.ends preamp
