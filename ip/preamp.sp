.subckt preamp a b out az1 vbt lb vc2 vdd vss
* tail: 6 uA, 6 PMOS units on vbt, under a cascode (gate vc2). The tail node t
* follows the inputs (it drops ~0.4 V at a 1.0 V pixel transfer and rises
* ~0.1 V at a trip), and without the cascode the tail's gate-drain overlap
* puts that on the shared vbt line.
XMT t0 vbt vdd vdd sg13_hv_pmos w=24u l=2u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMTC t vc2 t0 vdd sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* input pair: W/L = 12 at 3 uA (moderate to weak inversion) for white noise
* against the six NMOS/PMOS load devices. Short L keeps the gate area at 3 um2,
* because the tail bootstraps A's Cgs out far below the trip and only half of
* it at the trip, so the column's ramp-side load swings with the gate area
* (1.6 fF at 3 um2, tt). Bulk on t: no body effect, more headroom.
XMA da a t t sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMB ob b t t sg13_hv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* B side: m3 diode 3 uA, m4 mirrors 7/8 into out, m6 diode on out takes 1/8;
* out is gm-defined at about 1/(gm3/8), gain 11.6-12.1 (cmp_delay).
* L=4u: low gm against the pair for noise, Vgs ~0.9 V.
XM3 ob ob vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 out ob vss vss sg13_hv_nmos w=3.5u l=4u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
XM6 out out vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* A side: diode m3a and its 1:1 mirror m5, as m3. Each input drain sits on its
* own NMOS diode, at one Vgs (0.82-0.97 V, cmp_delay at tt) while A falls to
* 0.38 V, so A's device stays saturated. Pole at da ~50 MHz, above the az1
* loop's crossover.
XM3A da da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM5 pm da vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* PMOS 1:1 mirror of A's current into out: W/L = 0.25 at 3 uA, strong
* inversion (low gm per uA, little noise current; out stays 1 V below pm, so
* headroom is free); small gates keep its pole high against the limiters'
* degeneration
XM8 pm pm x8 vdd sg13_hv_pmos w=0.7u l=2.8u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XM7 out pm x7 vdd sg13_hv_pmos w=0.7u l=2.8u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* limiters: equal PMOS sources above m8 and m7 on stage2's local load gate
* lb, each capped at 4.0 uA (1.2 times A's share at balance, tt). Below its
* trip A takes the whole tail, and the plain mirror drew it twice more for as
* long as a bright column waits; capped, both legs carry 4.0 uA there. Near
* balance both sit in triode at one drop, so the mirror stays 1:1.
* W/L 5.4 against lb's diode (W/L 2 at 1.3 uA); L = 1u for a flat cap.
XML8 x8 lb vdd vdd sg13_hv_pmos w=5.4u l=1u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u
XML7 x7 lb vdd vdd sg13_hv_pmos w=5.4u l=1u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u

* tail cascode gate: 0.125 uA (1/8 unit on vbt) into two stacked NMOS diodes
* (vcas ~0.55 V, wide, weak inversion). vc2 ~1.25 V puts t0 ~0.9 V below vdd,
* which keeps the tail saturated down to vdd = 3.0 V and the cascode
* saturated while t stays below ~1.9 V.
XMVP vc2 vbt vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMVN2 vc2 vc2 vcas vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVN vcas vcas vss vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Clamp out after a trip (A far above it), since m4 would pull out to 0 V and
* the hold cap would carry stage2's gate below ground, where its off switch
* leaks; the A switch also keeps its source above its gate. W/L = 4 holds out
* at 0.46 V (tt). Near a trip out sits ~0.35 V above vc2 - Vt, so the clamp
* is off. Short and narrow: its junction on out slows the recovery.
XMCL vdd vc2 out vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* auto-zero switches, minimum size (least charge), equal on A and B so their
* charge and leakage match
XSA a az1 out vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XSB b az1 ob vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends preamp
