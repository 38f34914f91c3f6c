.subckt colsink col vbn vbnc vss
* bottom: 5 NMOS units (5 uA), L = 2u for ro and matching across columns
XMS col_c vbn vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* cascode: the bottom's W/L, which the vbnc line's 1/8 unit assumes
XMC col vbnc col_c vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* estimated wire load of col_c, a few um of Metal1
Cw_c col_c vss 2f
.ends colsink
