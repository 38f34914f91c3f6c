.subckt colsink col vbn vbnc vss
* bottom: 5 NMOS units in one, 5 uA at the unit's current density; L = 2u
* for ro and matching across 256 columns
XMS col_c vbn vss vss sg13_hv_nmos w=10u l=2u ng=2 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* cascode: same W/L as the bottom, at the density the bias's unit cascode
* assumes; rout = gm ro^2, far above the 20 Mohm that holds the SF current
* within 1% over the 1.0 V swing
XMC col vbnc col_c vss sg13_hv_nmos w=10u l=2u ng=2 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* estimated wire load, a few um of Metal1
Cw_c col_c vss 2f
.ends colsink
