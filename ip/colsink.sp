.subckt colsink col vbn vbnc vss
* bottom: 5 NMOS units in one, 5 uA at the unit's current density; L = 2u
* for ro and matching across 256 columns
XMS col_c vbn vss vss sg13_hv_nmos w=10u l=2u ng=2 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* cascode: same W/L as the bottom (same density as the bias's unit cascode
* assumption), holds the bottom drain still so rout = gm*ro^2
XMC col vbnc col_c vss sg13_hv_nmos w=10u l=2u ng=2 as=2.4p ad=2.4p ps=12.8u pd=12.8u
* estimated wire load of the internal node (a few um of Metal1)
Cw_c col_c vss 2f
.ends colsink
