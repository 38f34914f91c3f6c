.subckt ls_down in az2 out vdd vddl vss

* stage 1 on vdd, switched off in auto-zero
* Turn the header off while az2 is high, because stage2's auto-zero level
* (0.73-0.83 V) lies inside this inverter's conduction range (6.8-8.8 uA from
* vdd otherwise). out reads high then.
XM1H hd az2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* holds the header's drain low so it does not float in auto-zero
XM1D hd az2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
* Near-minimum input pair, because its gates load stage2's output node and set
* the band limit with it. Equal widths put the threshold low (about 1.1-1.3 V),
* so the shifter switches early on stage2's slow rise.
XM1P mid in hd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
XM1N mid in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.24p ad=0.24p ps=2u pd=2u

* stages 2 and 3 on vdd, gain for stage2's slow edge
* small first, so stage 1 sees a light load; stage 3 drives stage 4's 5 um2 of gate
XM2P mid2 mid vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM2N mid2 mid vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XM3P mid3 mid2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM3N mid3 mid2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* stage 4 on vddl, gates driven at vdd levels
* pmos sees only vddl (1.08 V at ss_cold), wide for a <= 1 ns edge into a cell
XM4P out mid3 vddl vddl sg13_hv_pmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM4N out mid3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* wire loads, short metal1 and metal2 runs
Cw_hd hd vss 0.5f
Cw_mid mid vss 0.5f
Cw_mid2 mid2 vss 0.5f
Cw_mid3 mid3 vss 1f
Cw_out out vss 2f
.ends ls_down
