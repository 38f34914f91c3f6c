# Junction areas of the MOS devices

Seen: the multi-finger devices of the hand-written netlists followed no one
rule. colsink XMS and XMC (w=10u ng=2) had 2.4p on each side, the ng=2 devices
of ls_up and ls_down half of the single-finger figure, ramp's XMN1 (w=180u
ng=18) the single-finger figure for its whole width. The single-finger devices
used W x 0.4 um and 2(W + 0.4 um), which is not what the kit draws.

The kit's own rule was taken. Its model cards for sg13_hv and sg13_lv
(sg13g2_moshv_mod.lib and sg13g2_moslv_mod.lib) compute the areas themselves
when as=0, with w the total width, Wf = w/ng per finger, an outer strip
z1 = 0.34 um long and a strip shared between two gates z2 = 0.38 um long.
The PCells draw exactly these lengths (Cnt_c + Cnt_a + Cnt_f and
2 Cnt_f + Cnt_a), and the extracted comparator core carries them too. Given
as/ad/ps/pd are passed on unchanged, so they must already hold every finger:

| ng | source (s) | drain (d) |
|---|---|---|
| odd | one outer strip and (ng-1)/2 inner | the same |
| even | two outer strips and (ng-2)/2 inner | ng/2 inner |

Area is the sum of Wf x length over the side's strips, and perimeter the sum
of 2(Wf + length), gate edge included. With ng = 1 this gives W x 0.34 um and
2(W + 0.34 um), so every MOS in ip/ was changed, the comparator's schematic
(preamp, stage2) included, whose benches simulate the extracted core.

## Changed devices

| device | w, ng | as / ad before | ps / pd before | as / ad after | ps / pd after |
|---|---|---|---|---|---|
| colsink XMS, XMC | 10u, 2 | 2.4p / 2.4p | 12.8u / 12.8u | 3.4p / 1.9p | 21.36u / 10.76u |
| ls_up XMNA, XMNB, ls_down XM4P | 8u, 2 | 1.6p / 1.6p | 8.8u / 8.8u | 2.72p / 1.52p | 17.36u / 8.76u |
| ls_up XMD2P | 24u, 4 | 4.8p / 4.8p | 26u / 26u | 6.36p / 4.56p | 38.12u / 25.52u |
| ls_up XMD2N | 12u, 2 | 2.4p / 2.4p | 14u / 14u | 4.08p / 2.28p | 25.36u / 12.76u |
| ramp XMN1 | 180u, 18 | 72p / 72p | 360.8u / 360.8u | 37.2p / 34.2p | 207.44u / 186.84u |
| every single-finger MOS | W, 1 | W x 0.4u | 2(W + 0.4u) | W x 0.34u | 2(W + 0.34u) |

The single-finger devices are those of bias, ls_up, ls_down, ramp (XMP1, XMP2),
preamp and stage2. XMN1's drain junction on the ramp line is now about 37 fF
at zero bias (was about 73 fF).

## Figures at tt

Each bench below was run with `signoff sim` at tt, once on the revision before
the change and once after it. Every printed figure that moved:

| figure | before | after | limit |
|---|---|---|---|
| level_shift.down_edge_ns (ls_down_edge) | 0.152 | 0.149 | <= 1 |
| level_shift.up_delay_ns | 1.917 | 1.914 | |
| level_shift.up_edge_ns | 1.616 | 1.617 | |
| level_shift.trip_counts | 34.2326 | 34.2311 | |
| ramp.inl_mv (ramp_inl) | 0.0949 | 0.0954 | <= 0.5 |
| ramp.current_change_pct (ramp_current) | 0.0884 | 0.0890 | <= 0.4 |
| ramp.reset_residue_lsb (ramp_restart) | 0.00555 | 0.00558 | <= 0.1 |
| ramp.trip_disturbance_lsb (ramp_disturbance) | 0.3915 | 0.3912 | <= 0.5 |
| ramp.ramp_cap_pf | 554.65 | 554.62 | |
| ramp.slope_v_per_ms | 117.143 | 117.150 | |
| ramp.settle_ns | 105.36 | 103.88 | |
| ramp.reset_tau_ns | 9.766 | 9.759 | |
| ramp.d_lsb | 31.730 | 31.726 | |
| cmp_delay.delay_ns (decision_delay) | 52.135 | 52.122 | <= 60 |
| cmp_delay.tau_ns (stage2_tau) | 32.1249 | 32.1248 | 25-45 |
| cmp_delay.spread1_ns | 0.019 | 0.018 | |
| noise.input_uv (noise) | 303.728 | 303.730 | <= 400 |
| noise.ramp_cap_pf | 551.43 | 551.39 | |
| cmp_kick.kick_shift_lsb (kick_shift) | 0.11916 | 0.11904 | <= 0.2 |

colsink, offset and az_loops printed the same figures; cmp_load moved only in
the fourth digit of its charges and leakages. ramp_inl, ramp_current,
ramp_restart and noise came nearer their limits by less than 1%. channel_m2,
channel_full, model and agreement were not run.
