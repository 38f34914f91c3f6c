# Comparator core (ip/preamp.sp, ip/stage2.sp, ip/comparator.sp): datasheet

One per column. The ramp (through Cr) and the column line (through Cp) meet on the
summing node A of an auto-zeroed PMOS-input preamp; B holds Cb = Cr + Cp to vss.
A band-limited common-source second stage with its own auto-zero follows. out goes
high when the ramp has crossed (ramp rise plus column fall past the trip point) and
swings 0..vdd.

Ports, in order:
- `comparator ramp col out az1 az2 vbt vb2 vdd vss`
- `preamp a b out az1 vbt vdd vss`
- `stage2 in out az2 vb2 vdd vss`

az1 and az2 are 0/vdd levels, high = auto-zero. vbt and vb2 are the bias block's
PMOS unit lines (W=4u L=2u at 1 uA).

All figures below come from the transistor schematics (sg13_hv devices, cap_cmim,
junction areas on every MOS, estimated wire loads as plain C), one run per bench
and corner (`make` in this folder: benches cmp_delay, az_loops, offset; `make
offset_mc` for the 30-sample mismatch run). Nothing here comes from the model or
from a layout (the core is not drawn yet).

## How it works

- Auto-zero: az1 ties A to the preamp output and B to the B-side mirror diode, so
  the pair's offset is stored on A - B. az2 ties the stage2 gate to its drain; the
  hold cap stores the preamp's output level, including its residual offset and the
  charge of the az1 release (az2 falls 8 clocks after az1). The trip reference d is
  the ramp level at the az2 release.
- Preamp: the A-side drain sits under a PMOS cascode, so a trip moves it little and
  A draws almost no charge from the ramp beyond its linear load. The NMOS load is a
  diode on the B side mirrored 7/8 into the output, with a 1/8 diode on the output:
  gain about 9.5, output pole about 10 ns, so the preamp stays linear near every
  crossing and every crossing sees the same trajectory.
- Stage2: NMOS common source with a 2 uA PMOS load on vb2; its output node (ro of
  both devices and about 14 fF) sets the band limit, tau about 35 ns.
- The summing node is back at its auto-zero level at every trip, whatever the pixel
  level: the delay is the same from dark to full scale.

## Sizes

| device | size | reason |
|---|---|---|
| XCR, XCP, XCB1, XCB2 | cap_cmim 8u x 8u (~97 fF) each | equal units: trip when ramp rise = column fall; Cb = Cr + Cp matches A's injection, kT/C and leakage; alpha 0.46 |
| preamp XMT tail | W=24u L=2u (6 units) on vbt | 6 uA |
| XMA, XMB pair | W=8u L=1u, bulk on the tail node | moderate inversion (~32 uS each), 8 um2 keeps the 1/f share at 5-7 % and C_A small |
| XMCA, XMCB cascodes | W=8u L=1u, gate vcas | hold the pair's drains ~0.45 V above out and ~0.2 V below the tail node |
| XM3 / XM4 / XM6 load | W=4u / 3.5u / 0.5u, L=4u | B diode, 7/8 mirror, 1/8 output diode: gm-defined output, gain ~9.5; low gm against the pair (noise) |
| XMVP, XMVN vcas | PMOS W=1u L=4u on vbt (0.125 uA), NMOS diode W=8u L=1u | cascode gate ~0.53 V, an NMOS Vgs like the load's, so it tracks over corners |
| XMCL clamp | NMOS W=1u L=2u, gate on the B-side cascode node | holds the preamp output near 0.35 V after a trip (notes/g-below-ground.md); off near a trip |
| XSA, XSB az1 switches | NMOS W=0.3u L=0.45u | minimum charge, equal on A and B |
| stage2 XCH1, XCH2 hold cap | 2 x cap_cmim 8u x 8u (~195 fF) | az2 charge and any gate leakage divided by C |
| XM2N | NMOS W=0.8u L=0.8u | W/L = 1 at 2 uA; L sets ro, so gain ~50 and tau ~35 ns; small Miller load on the preamp |
| XM2P | PMOS W=8u L=2u (2 units) on vb2 | 2 uA load |
| XMIP, XMIN, XM2PD | inverter (W=0.3u, L=1u / 3u) and a PMOS W=7u L=2u on vb2 | replica load driven in antiphase: cancels the load's kick on vb2 (notes/vb2-kick.md); 1.75 uA only while out is high |
| XS2 az2 switch | NMOS W=0.3u L=0.45u | minimum charge on the stage2 gate |
| Cw_* | 0.5-2 fF plain C | estimated wire loads |

Supply current of one comparator (tt, bench kick2 in this folder's notes): 9.1 uA in
auto-zero, 8.8 uA before a trip, 9.3 uA after it: about 30 uW at 3.3 V.

## Figures

cmp_delay (six columns on one ramp, from dark at -3 sigma to full scale; each
conversion preceded by a full-height ramp and its reset):

| figure | tt | ss_cold | ss_hot | ff_hot | limit / target |
|---|---|---|---|---|---|
| spread_ns (after a full-height ramp) | 0.31 | 0.07 | 0.39 | 0.32 | 1.5 / 1.0 |
| spread1_ns (after the 64-clock reset ramp) | 0.11 | 0.06 | 0.22 | 0.29 | |
| delay_ns (decision delay, offset removed) | 46.4 | 41.2 | 50.5 | 52.3 | 60 |
| delay_raw_ns (against the az2-release level) | 21.6 | 8.8 | 15.0 | 36.2 | |
| off_mv (static trip against d, nominal) | -2.90 | -3.79 | -4.16 | -1.88 | |
| recovery_ns | 44.9 | 39.0 | 53.9 | 52.7 | 100 |
| tau_ns (stage2) | 34.7 | 32.5 | 42.4 | 36.2 | 25-45 |
| tau_pre_ns (preamp) | 10.1 | 9.4 | 11.4 | 11.0 | |
| gain_preamp | 9.52 | 9.53 | 9.62 | 9.45 | |
| gain_stage2 | 51.6 | 54.6 | 51.5 | 46.9 | |
| alpha_ramp (ramp to A) | 0.463 | 0.466 | 0.467 | 0.459 | >= 0.4 |
| d_lsb (ramp at az2 release) | 32.04 | 32.05 | 32.05 | 32.04 | |

az_loops (loop gain by double injection at each auto-zero switch):

| figure | tt | ss_cold | ss_hot | ff_hot | limit / target |
|---|---|---|---|---|---|
| pm_preamp_deg | 106.6 | 106.8 | 107.2 | 106.4 | 60 / 70 |
| ugf_preamp_mhz | 6.88 | 6.66 | 5.44 | 7.00 | |
| loop_preamp_db | 15.5 | 15.3 | 15.6 | 15.6 | |
| pm_stage2_deg | 102.6 | 102.1 | 103.2 | 103.0 | 60 / 70 |
| ugf_stage2_mhz | 26.3 | 27.8 | 19.7 | 24.8 | |
| loop_stage2_db | 35.1 | 35.6 | 35.0 | 34.3 | |

offset (nominal devices at each corner; the hold is in the tripped state, past a
full-height ramp):

| figure | tt | ss_cold | ss_hot | ff_hot | limit / target |
|---|---|---|---|---|---|
| offset_mv | -3.01 | -3.82 | -4.20 | -1.99 | |
| droop_lsb_93us | 0.067 | 0.072 | 0.054 | 0.086 | 0.25 |

offset with the kit's mismatch, tt, 30 fixed-seed samples: mean -3.0 mV, sigma
0.152 mV, |mean| + 3 sigma = 3.45 mV (limit 8, target 6). The mean is mostly the az2
switch's charge on the stage2 gate (it pulls the gate down, an early trip) and the
stage2 loop's lag while the ramp moves during az2.

Ramp load of one column (tt, a scratch run with an ideal ramp; charge drawn from the
ramp against its level): 96.7 fF while az1 holds A; 52.3 fF after the az1 release,
before and just after a trip (52.26 / 52.31 fF); 52.5-53.1 fF further past the trip.
The step of charge at the trip is below 0.01 fC; the drift from the linear load is
0.13 fC at most over the following 0.3-1.2 V of ramp.

Noise (an estimate from .noise at the trip point, loops open at AC; not a bench
here): 90.6 nV/rtHz white at the ramp, equivalent noise bandwidth 5.3 MHz, about
295 uV rms for one reset-minus-signal result from white noise and 69-78 uV from 1/f
(samples 3-12 us apart): 1/f is 5-7 % of the comparator's variance.

## Plots

- plots/cmp_sequence.png: two signal ramps with the six outputs (tt), and the
  full-height ramp's reset followed by the dark crossing.
- plots/cmp_delay.png: decision delay against the signal after a full-height ramp,
  each corner.
- plots/cmp_loops.png: both auto-zero loop gains, each corner.

## What the channel must know

- Each column kicks the shared bias lines when it switches (charge per column and
  edge, tt): vbt about 0.36 fC at a trip or a ramp reset and 0.38 fC at a 1.0 V
  pixel transfer (the tail node follows A); vb2 below 0.2 fC after the replica
  cancellation (6 fC without it). The trip point moves by about -0.28 LSB per mV on
  vbt and +0.20 LSB per mV on vb2. With 256 columns on the bias block's lines (4.5 pF,
  1 uA diodes, about 450 ns to recover) vbt would move by about 20 mV when a row's
  columns switch together: several LSB. The lines need far more capacitance per
  column (about 0.5 pF per column per line keeps it near 0.25 LSB) or a much stiffer
  driver; see the report to the lead.
- The preamp draws 0.125 uA more from vbt's mirror for its cascode gate.
