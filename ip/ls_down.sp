.subckt ls_down in az2 out vdd vddl vss

* stage 1 on vdd, switched off in auto-zero
* Turn the header off while az2 is high, because stage2's auto-zero level
* (0.73-0.83 V) lies inside this inverter's conduction range (6.8-8.8 uA from
* vdd otherwise). out reads high then.
XM1H hd az2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds the header's drain low so it does not float in auto-zero
XM1D hd az2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Near-minimum input pair, because its gates load stage2's output node and set
* the band limit with it. Equal widths put the threshold low (about 1.1-1.3 V),
* so the shifter switches early on stage2's slow rise.
XM1P mid in hd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM1N mid in vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* stages 2 and 3 on vdd, gain for stage2's slow edge
* small first, so stage 1 sees a light load; stage 3 drives stage 4's 5 um2 of gate
XM2P mid2 mid vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2N mid2 mid vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3P mid3 mid2 vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3N mid3 mid2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 4 on vddl, gates driven at vdd levels
* pmos sees only vddl (1.08 V at ss_cold), wide for a <= 1 ns edge into a cell
XM4P out mid3 vddl vddl sg13_hv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4N out mid3 vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads, short metal1 and metal2 runs
Cw_hd hd vss 0.5f
Cw_mid mid vss 0.5f
Cw_mid2 mid2 vss 0.5f
Cw_mid3 mid3 vss 1f
Cw_out out vss 2f
.ends ls_down
