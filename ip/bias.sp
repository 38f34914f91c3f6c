.subckt bias iref vbn vbnc vbp vbpc vbt vb2 vdd vss
* reference diode, NMOS unit at 1 uA
XMN0 iref iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vbn: own NMOS unit diode fed by a PMOS unit, so the 256 column sinks'
* gates hang on a line apart from the reference node
XMP8 vbn vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN8 vbn vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* vbnc: 16 units' current into 16 times the diode of W/L 1/8 of the unit, so its
* Vgs sits about 0.28 V above the unit's and a unit cascode leaves the bottom
* unit about 0.25 V of Vds (body effect included)
* The pixel transfer steps every column line at once, and the 256 cascodes' Cgd
* kick this line by tens of mV. At 1 uA it recovered with a time constant of about
* 1 us and was still 19 mV off in the signal windows, moving the column lines by
* 0.1-0.3 mV. At 16 uA it settles within the transfer's 180 clocks.
XMP2 vbnc vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=16 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN3 vbnc vbnc vss vss sg13_hv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS lines, 1 uA pulled out of each diode by an NMOS unit
* vbp: PMOS unit diode, ramp source reference
XMN4 vbp iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP4 vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* vbpc: W/L 1/8 of the unit
XMN5 vbpc iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 vbpc vbpc vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vbt: own PMOS unit diode for the preamp tails
XMN6 vbt iref vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 vbt vbt vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vb2: own NMOS unit diode for the stage2 load references. Each stage2 mirrors
* this NMOS line into a local PMOS diode, so no stage2 output edge reaches a
* shared PMOS gate line.
XMP7 vb2 vbp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN7 vb2 vb2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling to the supply the gates are referred to: holds the bias through
* supply steps and slows the kick of 255 columns' edges. vb2 gets 9.8 pF, because
* the drawn core couples each stage2's local load gate to it (cmp_kick)
XCvbt vdd vbt cap_cmim w=50u l=50u
XCvb2 vb2 vss cap_cmim w=100u l=100u

* estimated wire loads, column lines 5 mm of Metal2 across 256 columns
Cw_vbn vbn vss 0.5p
Cw_vbnc vbnc vss 0.5p
Cw_vbt vbt vss 0.5p
Cw_vb2 vb2 vss 0.5p
Cw_vbp vbp vss 0.05p
Cw_vbpc vbpc vss 0.05p
.ends bias
