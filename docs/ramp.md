# Ramp generator (ip/ramp.sp): datasheet

Shared by the 256 columns. A cascoded PMOS current source, mirrored from the bias
lines vbp and vbpc, charges a cap_cmim integrator; an NMOS switch driven by
ramp_rst (high = reset) holds the ramp line at vrst between ramps. The source is
never switched off: during reset its current flows through the switch into vrst.

Ports, in order: `ramp vrst ramp_rst vbp vbpc vdd vss`.

All figures below are from the transistor schematic (sg13_hv devices, cap_cmim,
junction areas on every MOS, 1 pF estimated wire load), bench `ramp`
(benches/ramp.sp), one run per corner with `make ramp`. The load is the bench's
placeholder: one linear 18 pF capacitor for one live column and the inputs of 255
more. Nothing here comes from the model or from a layout (the block is not drawn).

## Sizes

| device | size | reason |
|---|---|---|
| XMP1 source | 20 x (W=4u L=2u), on vbp | 20 bias units: 21.6 uA at tt as mirrored |
| XMP2 cascode | 20 x (W=4u L=2u), on vbpc | holds the source's Vds at 0.23-0.28 V; current change 0.01% over the span |
| XC1 integrator | 44 x cap_cmim 50u x 50u = 165.3 pF | I / C_total = 117.2 V/ms at tt; 9x the column and line load |
| XMN1 reset switch | W=60u L=0.45u, ng=6 | reset path 38-69 ohm over the corners (limit 130) |
| XCd1, XCd2 | cap_cmim 36u x 36u (about 2 pF) to vdd on vbp and vbpc | band-limit the bias diode's noise, which the mirror copies to all columns at once |
| Cw_ramp | 1 pF (plain C) | estimated wire load: 5 mm of Metal3 across 256 columns |

Measured ramp capacitance (current over slope, bench ramp): 184.5 pF at tt, 200.9 to
201.0 pF at ss_cold and ss_hot (cap wcs), 168.0 pF at ff_hot (cap bcs).

## Figures (bench ramp)

| figure | unit | tt | ss_cold | ss_hot | ff_hot | limit / target |
|---|---|---|---|---|---|---|
| inl_mv | mV | 0.00536 | 0.00612 | 0.00784 | 0.00549 | <= 0.5 (locked), 0.3 target |
| current_change_pct | % | 0.0106 | 0.0103 | 0.0130 | 0.0121 | <= 0.4 (locked), 0.25 target |
| span_top_v | V | 2.2343 | 2.2344 | 2.2348 | 2.2343 | <= 2.3 (locked) |
| slope_v_per_ms | V/ms | 117.31 | 105.94 | 105.27 | 130.75 | 117.2 at tt |
| ramp_current_ua | uA | 21.64 | 21.29 | 21.16 | 21.97 | 13-25 |
| ramp_cap_pf | pF | 184.47 | 200.94 | 201.02 | 168.00 | 100-200 (integrator) |
| ramp_top_v (after 1344 clocks) | V | 2.516 | 2.389 | 2.382 | 2.666 | past the span top |
| top_current_change_pct (span bottom to ramp top) | % | 0.0123 | 0.0118 | 0.0154 | 0.0142 | no compliance loss |
| source_vsd_v (span bottom) | V | 0.253 | 0.230 | 0.285 | 0.283 | about 0.3 |
| cascode_vsd_top_v (span top) | V | 0.815 | 0.538 | 0.483 | 1.086 | |
| vrst_held_v (ramp line at release) | V | 1.2030 | 1.2031 | 1.2036 | 1.2031 | 1.20 + drops |
| reset_residue_lsb | LSB | 0.00079 | 0.00090 | 0.00081 | 0.00092 | <= 0.1 |
| settle_ns (full ramp to 0.1 LSB) | ns | 78.3 | 108.8 | 153.7 | 66.9 | <= 266.7 (32 clocks) |
| settle_margin_ns | ns | 188.3 | 157.9 | 112.9 | 199.7 | >= 0 |
| reset_tau_ns | ns | 7.17 | 9.32 | 13.83 | 6.30 | |
| reset_path_ohm (switch + path) | ohm | 38.9 | 46.4 | 68.8 | 37.5 | <= 130 |
| vrst_pad_sag_uv (during a full ramp) | uV | 26.2 | 25.8 | 25.6 | 26.6 | |
| vrst_pad_return_uv (pad back after the dump) | uV | 0.135 | 0.133 | 0.132 | 0.137 | |

The weakest switch is at ss_hot (mobility), not at ss_cold: its path is 69 ohm and
it settles from a full ramp to 0.1 LSB in 154 ns of the 267 ns.

How the bench measures: the sequence is reset 96, ramp 64, reset 32, ramp 1344,
reset 32, ramp 1344, reset 32, ramp 64, reset 32, ramp 32 (clocks of 8.333 ns).
The span runs from the held level + 32 LSB to 1.0 V above that; INL is the largest
deviation from the line through the span's endpoints on both full ramps (every
simulator point, at most 2 ns apart); the current change compares the slopes over
20 mV windows at the two ends with the mean slope. Start levels are taken one clock
after each release and compared with the first. Every figure is interpolated from
the vectors in double precision. A run with reltol 1e-6 gave the same figures within
1% (INL 0.00536 mV, current change 0.01056% at tt), so they are not simulator noise.

## vrst specification

| item | value |
|---|---|
| level | 1.20 V nominal; span top = vrst + 32 LSB + 1.0 V <= 2.3 V needs vrst <= 1.268 V at the ramp line |
| current | sinks the ramp current on average at all times (21-22 uA over the corners, 25 uA allowed), plus the reset dump: up to 280 pC in a few tens of ns after a full ramp (peak about 15 mA) |
| decoupling | external ceramic capacitor, at least 10 uF effective at 1.2 V, at the vrst pad to the analog ground (ESR <= 0.1 ohm) |
| source impedance | the reference behind the capacitor: <= 100 ohm at DC; no bandwidth asked of it |
| path | pad to the reset switch (bond wire, on-chip metal): <= 2 ohm and <= 3 nH |
| on-chip | no cap_cmim on vrst is needed |

Why this holds successive starts within 0.1 LSB: the source runs through every
reset, so all of its charge ends in vrst and the mean current into vrst is the ramp
current whatever the ramp heights. While a ramp runs, the pad sags through the
source impedance by I t / C_d (26 uV for a full ramp on 10 uF); the reset dump then
returns the same charge C_ramp x dV = I t, so the pad is back within 0.14 uV at each
release (bench: vrst_pad_return_uv). The deviation is at most I t / C_d for any
source impedance, so C_d >= 25 uA x 11.5 us / 50 uV = 5.8 uF keeps it within half
the 0.1 LSB budget; 10 uF leaves margin for the capacitor's bias and temperature
loss. The bench models the worst allowed values: 100 ohm, 10 uF with 0.1 ohm and
1 nH, 3 nH and 2 ohm of path.
A stiffer source is no worse: with 1 ohm (R C_d = 10 us, about one full ramp, the
least favourable ratio) bench ramp at tt gives reset_residue_lsb = 0.0104
(vrst_pad_return_uv = 7.3), and with 10 ohm 0.0030 (run with --at rs_vrst=1 and 10;
the deck's parameter rs_vrst sets the source impedance).

## Plots (bench ramp, all four corners)

- plots/ramp_inl.png: deviation from the endpoint line over the span.
- plots/ramp_reset.png: the reset after a full ramp, against 0.1 LSB and 32 clocks.
- plots/ramp_sequence.png: the whole sequence at tt, and the start levels at every corner.

## Not covered here

- The trip disturbance: the bench's load is a linear capacitor. Comparator-input
  replicas that auto-zero and trip replace it in the channel benches.
- Noise of the ramp (row noise): no figure yet.
- Layout: the block is not drawn.
