* pier-slope: bias (shared, one per 256 columns)
* Mirrors the 1 uA reference current iref (pushed into the iref pin by the
* system) into every bias line. No self-biased loop, so no start-up state.
*
* Line conventions (every block sizes against these unit devices):
*   vbn  : gate of an NMOS unit sg13_hv_nmos W=2u L=2u carrying 1 uA
*   vbnc : cascode gate for NMOS units (bottom unit kept at Vds ~ 0.25 V)
*   vbp  : gate of a PMOS unit sg13_hv_pmos W=4u L=2u carrying 1 uA (ramp source)
*   vbpc : cascode gate for PMOS units (bottom unit kept at |Vds| ~ 0.3 V)
*   vbt  : same unit as vbp, a separate line for the 256 preamp tails
*   vb2  : same unit as vbn, a separate line for the 256 second stages'
*          local load references
* Each column line (vbn, vbt, vb2) gets its own diode and decoupling so that the
* columns' edges on one line do not reach the ramp's source or the other line.
* Junction areas: W x 0.4 um drain/source stripes, perimeter 2(W + 0.4 um).
* Wire loads: each line runs across 256 columns (about 5 mm of Metal2,
* about 0.5 pF); modelled as 0.5 pF on each line at the bias end.
.subckt bias iref vbn vbnc vbp vbpc vbt vb2 vdd vss
* reference diode: the NMOS unit at 1 uA (iref enters here)
XMN0 iref iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* vbn: its own NMOS unit diode, fed 1 uA by a PMOS unit on vbp, so the
* 256 column sinks' gates hang on a line apart from the reference node
XMP8 vbn vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMN8 vbn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* vbnc: 1 uA into an NMOS with W/L 1/8 of the unit (W=0.5u L=4u): its Vgs
* sits about 0.28 V above the unit's, which leaves the bottom unit about
* 0.25 V of Vds under a unit-sized cascode (body effect included)
XMP2 vbnc vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMN3 vbnc vbnc vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
* PMOS lines: NMOS unit mirrors pull 1 uA out of each PMOS diode
* vbp: PMOS unit diode at 1 uA (ramp source reference)
XMN4 vbp iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMP4 vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* vbpc: PMOS with W/L 1/8 of the unit (W=1u L=4u) at 1 uA
XMN5 vbpc iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMP5 vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* vbt: its own PMOS unit diode at 1 uA for the preamp tails
XMN6 vbt iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMP6 vbt vbt vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* vb2: its own NMOS unit diode, fed 1 uA by a PMOS unit on vbp, for the
* second stages' local load references (an NMOS line: each stage2 mirrors
* it into its own PMOS diode, so no stage2 output edge reaches a shared
* PMOS gate line)
XMP7 vb2 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMN7 vb2 vb2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* decoupling of the column lines (cap_cmim, 4 pF each, 50x50 um), each to
* the supply its gates are referred to (vbt to vdd, vb2 to vss), so supply
* steps do not move the bias; it also slows the kick of 255 columns' edges
XCvbt vdd vbt cap_cmim w=50u l=50u
XCvb2 vb2 vss cap_cmim w=50u l=50u
* estimated wire loads of the lines (about 5 mm of Metal2 across 256 columns)
Cw_vbn vbn vss 0.5p
Cw_vbnc vbnc vss 0.5p
Cw_vbt vbt vss 0.5p
Cw_vb2 vb2 vss 0.5p
Cw_vbp vbp vss 0.05p
Cw_vbpc vbpc vss 0.05p
.ends bias
