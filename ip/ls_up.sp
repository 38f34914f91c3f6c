.subckt ls_up in out vdd vddl vss
* input inverter on vddl, thin-oxide sg13_lv (its gates never see vdd);
* gives the complement for the second pull-down
XMIP inb in vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* pull-downs: hv NMOS driven at only vddl (1.08 V at ss_cold, about 0.3 V over
* threshold), so wide (W 8u, L 0.5u) to overpower the latch PMOS
XMNA xa in vss vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMNB xb inb vss vss sg13_hv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* latch PMOS: weak (W 1u, L 1u) so the pull-downs win at the slow corner
XMPA xa xb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB xb xa vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* driver: two hv inverters tapered up to the 1 pF line, for edges of a few ns
XMD1P d1 xb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD1N d1 xb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2P out d1 vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMD2N out d1 vss vss sg13_hv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* estimated wire loads
Cw_xa xa vss 2f
Cw_xb xb vss 2f
Cw_d1 d1 vss 5f
.ends ls_up
