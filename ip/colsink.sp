* pier-slope: colsink (per column)
* Cascoded NMOS current sink that biases the pixel's source follower with 5 uA.
* Mirrored from the bias lines: vbn is the gate of an NMOS unit (W=2u L=2u at
* 1 uA), vbnc the cascode gate that leaves a unit about 0.25 V of Vds.
* Output resistance: gm*ro*ro of the cascode, far above the 20 Mohm that keeps
* the SF current within 1% over the 1.0 V swing. Compliance: about 0.35 V, so
* the lowest column level (about 0.6 V) keeps >= 0.15 V of margin at ss_cold.
* Junction areas: W x 0.4 um stripes, perimeter 2(W + 0.4 um).
.subckt colsink col vbn vbnc vss
* bottom device: 5 NMOS units in one (W = 5 x 2u, same L) -> 5 uA at the
* unit's current density; L = 2u for ro and matching across 256 columns
XMS col_c vbn vss vss sg13_hv_nmos w=10u l=2u ng=2 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* cascode: same W/L as the bottom (same density as the bias's unit cascode
* assumption), holds the bottom drain still so rout = gm*ro^2
XMC col vbnc col_c vss sg13_hv_nmos w=10u l=2u ng=2 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* estimated wire load of the internal node (a few um of Metal1)
Cw_c col_c vss 2f
.ends colsink
