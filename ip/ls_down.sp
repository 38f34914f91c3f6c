* pier-slope: ls_down (per column)
* 3.3 V -> 1.2 V level shifter between the comparator output (0..vdd) and the
* counter's first standard-cell input (0..vddl). Non-inverting. No static
* current: both stages are complementary (CMOS), so only switching current flows.
* Stage 1 (on vdd) squares the comparator's slow edge; stage 2 (thick-oxide
* devices on vddl, gates driven at vdd levels) drops the swing to vddl.
* Junction areas: W x 0.4 um stripes, perimeter 2(W + 0.4 um).
.subckt ls_down in out vdd vddl vss
* stage 1: hv inverter on vdd; small (W 1u/2u, L 0.5u) to load the
* comparator output with only a few fF; PMOS twice as wide to centre the
* threshold near vdd/2
XM1P mid in vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM1N mid in vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* stage 2: hv inverter on vddl. Its PMOS sees only |Vgs| = vddl (1.08 V at
* ss_cold), so it is wide (W 8u) to give a <= 1 ns rising edge into a
* sg13g2 gate; the NMOS sees vdd and is small (W 2u)
XM2P out mid vddl vddl sg13_hv_pmos w=8u l=0.5u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2N out mid vss vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* estimated wire loads (short Metal1/Metal2 runs inside the column)
Cw_mid mid vss 1f
Cw_out out vss 2f
.ends ls_down
