.subckt ls_up in out vdd vddl vss
* input inverter on vddl, thin-oxide sg13_lv (its gates never see vdd);
* gives the complement for the second pull-down
XMIP inb in vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMIN inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* pull-downs: hv NMOS driven at only vddl (1.08 V at ss_cold, about 0.3 V over
* threshold), so wide (W 8u, L 0.5u) to overpower the latch PMOS
XMNA xa in vss vss sg13_hv_nmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMNB xb inb vss vss sg13_hv_nmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* latch PMOS: weak (W 1u, L 1u) so the pull-downs win at the slow corner
XMPA xa xb vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPB xb xa vdd vdd sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* driver: two hv inverters tapered up to the 1 pF line, for edges of a few ns
XMD1P d1 xb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XMD1N d1 xb vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMD2P out d1 vdd vdd sg13_hv_pmos w=24u l=0.5u ng=4 as=4.8p ad=4.8p ps=26u pd=26u
XMD2N out d1 vss vss sg13_hv_nmos w=12u l=0.5u ng=2 as=2.4p ad=2.4p ps=14u pd=14u
* estimated wire loads
Cw_xa xa vss 2f
Cw_xb xb vss 2f
Cw_d1 d1 vss 5f
.ends ls_up
