# Comparator core (ip/preamp.sp, ip/stage2.sp, ip/comparator.sp): datasheet

One per column. The ramp (through Cr) and the column line (through Cp) meet on the
summing node A of an auto-zeroed PMOS-input preamp; B holds Cb = Cr + Cp to vss.
A band-limited common-source second stage with its own auto-zero follows. out goes
high when the ramp has crossed (ramp rise plus column fall past the trip point) and
swings 0..vdd.

Ports, in order:
- `comparator ramp col out az1 az2 vbt vb2 vdd vss`
- `preamp a b out az1 vbt lb vc2 vdd vss`
- `stage2 in out az2 vb2 lb vc2 vdd vss`

lb (stage2's local load gate, which also sets the preamp's limiters) and vc2 (the
preamp's cascode gate, which also holds stage2's cascode) are internal to the core.

az1 and az2 are 0/vdd levels, high = auto-zero. vbt is the bias block's PMOS unit
line (W=4u L=2u at 1 uA); vb2 its NMOS unit line (W=2u L=2u at 1 uA), which sets
the current of each stage2's own load reference.

Every bench of the core simulates the drawn core's extracted netlist (section
Figures). Nothing here comes from the model.

## How it works

- Auto-zero: az1 ties A to the preamp output and B to the B-side mirror diode, so
  both inputs sit at one NMOS Vgs (about 0.9 V) and the pair's offset is stored on
  A - B. az2 ties the stage2 gate to its drain; the hold cap stores the preamp's
  output level, including its residual offset and the charge of the az1 release
  (az2 falls 5 clocks after az1, 53 clocks into the 68-clock pre-ramp, in the
  sequencer and in every bench, for d of about 59 counts). The trip reference d is the ramp
  level at the az2 release.
- Preamp: each input drain sits on its own NMOS diode (no cascodes), so the
  summing node's device stays saturated however far below its trip A sits, and
  its drain moves little at a trip. B's diode is mirrored 7/8 into the output as
  a sink, A's through two 1:1 mirrors as a source, with a 1/8 diode on the
  output. Two equal PMOS limiters above the PMOS mirror's legs, on stage2's local
  load gate, cap each leg at about 4.0 uA: below its trip A takes the whole tail,
  which the mirror would otherwise draw twice more for as long as a bright column
  waits. Near balance both limiters sit in triode at one drop, so the mirror stays
  1:1. With the output diode the preamp has gain about 12, output pole about 12 ns on the schematic (about 30 ns drawn), so the preamp stays linear near
  every crossing and every crossing sees the same trajectory. The preamp inverts
  (out falls as A rises) and stage2 inverts again. A's drain is a fixed diode,
  so out can kick A only through the off az1 switch.
- Stage2: NMOS common source with a 2.6 uA PMOS load mirrored from the column's own
  diode (1.3 uA from an NMOS on vb2 under a cascode, which keeps the limiters'
  kick on the diode's gate off the shared vb2); its output node (ro of both devices and
  about 14 fF) sets the band limit, tau about 30 ns.
- The summing node is back at its auto-zero level at every trip, whatever the pixel
  level: the delay is the same from dark to full scale.

## Sizes

| device | size | reason |
|---|---|---|
| XCR, XCP, XCB1, XCB2 | cap_cmim 8u x 8u (~97 fF) each | equal units: trip when ramp rise = column fall; Cb = Cr + Cp matches A's injection, kT/C and leakage; alpha 0.48 on the schematic, 0.43-0.44 drawn |
| preamp XMT tail | W=24u L=2u (6 units) on vbt | 6 uA |
| XMA, XMB pair | W=6u L=0.5u, bulk on the tail node | W/L = 12 for white noise against the six load devices; 3 um2 of gate keeps the ramp-side load swing at a trip small (note "Preamp: the summing-node device in triode far below its trip") |
| XM3A, XM5 / XM8, XM7 (A side) | NMOS diode + 1:1 mirror W=4u L=4u; PMOS diode + 1:1 mirror W=0.7u L=2.8u | each input drain on an NMOS diode, so A's device stays saturated over A's swing (note "Preamp: the summing-node device in triode far below its trip"); A's current reaches out through two 1:1 mirrors; the PMOS pair's small gates keep the pm node fast under the limiters' drop |
| XML8, XML7 limiters | PMOS W=5.4u L=1u each, gates on lb | 4.0 uA each at tt (W/L 5.4 against lb's diode, W/L 2 at 1.3 uA), 1.2 times A's share at balance (3.35 uA): below its trip the mirror's legs carry 4.0 uA instead of the whole tail (note "Column power: a bright column drew 139.6 uW against 130"); L = 1u for a flat cap |
| XM3 / XM4 / XM6 load | W=4u / 3.5u / 0.5u, L=4u | B diode, 7/8 mirror, 1/8 output diode: gm-defined output, gain 11.6-12.1; low gm against the pair (noise) |
| XMVP, XMVN2, XMVN | PMOS W=1u L=4u on vbt (0.125 uA) into two stacked NMOS diodes (W=2u L=1u, W=8u L=1u) | vc2 ~1.25 V for the tail cascode and the clamp |
| XMCL clamp | NMOS W=2u L=0.5u, gate on vc2 | holds the preamp output at 0.46 V after a trip (tt, scratch run of cmp_delay on the extracted core; note "Stage2 gate pulled below ground after a trip"); off near a trip; small, because its junction on the preamp output slows the recovery (note "Recovery: the trip level and the preamp's clamp") |
| XSA, XSB az1 switches | NMOS W=0.3u L=0.45u | minimum charge, equal on A and B |
| stage2 XCH1, XCH2 hold cap | 2 x cap_cmim 8u x 8u (~195 fF) | az2 charge and any gate leakage divided by C |
| XM2N | NMOS W=0.8u L=0.9u | W/L about 1 at 2.6 uA; L sets ro, so gain ~50 and tau 26-41 ns over the corners and crossings; small Miller load on the preamp |
| XM2P | PMOS W=8u L=2u (2 units) on the local gate lb | 2.6 uA load |
| XM2R, XM2S, XM2C | PMOS diode W=4u L=2u (1 unit) on lb; NMOS W=2.4u L=2u on vb2 under an NMOS cascode W=2u L=1u on vc2 | the column's own load reference at 1.3 uA: the load's gate-drain kick at each edge and the limiters' at each trip land on lb, not on a line shared by 256 columns (note "Stage2 load kicks the vb2 line"); the cascode holds m2s's drain at 0.45 V, so lb's swing stays off vb2 (kick_shift 1.26 LSB at ff_hot without it); W = 2.4u for the current at that drain voltage (stage2_tau at ss_hot) |
| XS2 az2 switch | NMOS W=0.3u L=0.45u | minimum charge on the stage2 gate |


## Drawn core

layout/comparator.py draws the core from the kit's PCells with klayout.db
(`make layout`, build/gds/comparator.gds): 82.3 x 71.8 um, 5905 um2 as signoff
reports it. DRC (kit deck) and LVS pass in `signoff run signoff/comparator.toml`.

![comparator layout](plots/comparator_layout.png)

- PMOS row above the channel tracks, NMOS row below, both rows on one thick-oxide
  region. The input pair is one AABBBBAA device of two-finger units sharing the
  tail, with a shorted dummy at each end; the two diode loads are an ABBA device
  with dummies on their own active.
- The capacitors are 8 x 8 um cap_cmim units at 10 um pitch, one core row
  A B G G B A in a ring of dummy units tied to vss. A, B and g are on the top
  plates. The row is mirror-symmetric, so B sees the ramp's and the column's units
  alike, and A has no neighbour in g.
- A and B come down TopMetal2 leads to TopMetal2 bars below the array and drop
  beside the pair, alike on either side. g's bar is nearest the array, and g and
  pout drop further out on B's side, so no lead crosses another net's bar, neither
  g nor pout runs over the pair's gate stubs, and neither runs beside A. a and b take the first channel
  tracks; out and vb2 the last. pout's lead is 0.3 um of Metal4 all the way.
- XM2N's gate contact sits beyond its source, away from its drain: g to out
  coupling 0.18 fF in the labelled extraction instead of 0.25 (Miller, times the
  stage's gain of about 50).

Wiring loads on the extracted core, from the weighted sum of each coupling times
(1 - gain of the far node): about 25 fF on A, 7.4 fF of it the fringe of its two
unit top plates to their neighbours. The preamp output carries about 23 fF of
wiring and g about 14 fF, so the preamp's pole is about twice as slow as on the
schematic.

At the crossings, cmp_delay by `signoff sim benches/crossings.toml cmp_delay
--corner C` (`make crossings` at 49f293f, doc/crossings.md): tau_ns 27.53 at
ff_cold_slow_passives (the lowest; min 25), and delay_ns 56.9 with recovery_ns
87.79 at ss_hot_narrow_gap.

The extraction couples each stage2's local load gate to vb2, so vb2 holds 9.8 pF in
the bias block (note "Replicas with the drawn core: the vb2 line kicked by 255 trips").

## Figures

Every figure here is from `signoff run signoff/pier_slope.toml` in the clean-clone
CI run at 6dd6b95, on the drawn core's extracted netlist with the column's load,
except cmp_load, which CI does not run: its figures are from `signoff sim
signoff/pier_slope.toml cmp_load --corner tt` on the design of that run. The channel's figures
and limits are in the channel's datasheet (doc/datasheet.md).

cmp_delay (eight columns on one ramp, from the darkest crossing, a column 31 mV
above its reset level, about 21 counts into the window, through 20 mV and 7.8 mV
above it to full scale; each conversion preceded by a full-height ramp and its
reset; each level's crossing count is printed beside its delay):

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| alpha_ramp (ramp to A) | 0.437 | 0.442 | 0.442 | 0.431 | >= 0.4 |
| delay_ns (decision delay, at the ls_down output) | 50.7 | 46.8 | 57.0 | 55.8 | <= 60 |
| spread_ns (after a full-height ramp) | 0.04 | 0.06 | 0.06 | 0.45 | <= 1.5 |
| spread1_ns (after the 96-clock reset ramp) | 0.03 | 0.03 | 0.03 | 0.23 | |
| recovery_ns (worst level: the darkest) | 69.6 | 64.3 | 87.7 | 77.3 | <= 100 |
| tau_ns (stage2) | 33.5 | 31.7 | 40.7 | 34.6 | 25-45 |
| tau_pre_ns (preamp) | 21.9 | 20.3 | 24.8 | 24.2 | |
| gain_preamp | 13.5 | 13.2 | 13.7 | 13.8 | |
| gain_stage2 | 51.1 | 54.5 | 51.3 | 46.2 | |
| off_mv (static trip against d, nominal) | -0.33 | -2.06 | -2.08 | 1.79 | |
| cross_count_k1 (darkest level, counts into the window) | 21.3 | 21.3 | 21.3 | 21.3 | |

az_loops (loop gain by double injection at each auto-zero switch):

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| pm_preamp_deg | 90.9 | 92.4 | 92.5 | 89.0 | >= 60 |
| ugf_preamp_mhz | 7.34 | 7.05 | 5.82 | 7.45 | |
| loop_preamp_db | 16.4 | 16.1 | 16.5 | 16.5 | |
| pm_stage2_deg | 95.0 | 94.7 | 96.8 | 95.0 | >= 60 |
| ugf_stage2_mhz | 30.6 | 32.0 | 23.6 | 29.0 | |
| loop_stage2_db | 35.5 | 36.0 | 35.4 | 34.7 | |

offset (nominal devices; the hold is in the tripped state, past a full-height ramp;
the offset row's 30 fixed-seed samples are in the channel's datasheet):

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| offset_mv | -0.64 | -2.05 | -2.11 | 1.66 | |
| droop_lsb_93us | 0.0041 | 0.0010 | 0.0061 | 0.0102 | within 0.25 |

noise (an estimate from .noise of column and comparator, one reset-minus-signal
result at M = 1):

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| input_uv | 324.4 | 293.7 | 353.3 | 366.0 | <= 400 |
| one_sample_uv | 237.9 | 215.9 | 260.3 | 268.1 | |
| flicker_share | 0.165 | 0.174 | 0.180 | 0.153 | |

cmp_kick (a live column tripping 1, 2, 4, 8, 16 and 32 counts after 255 extracted
replica columns, against the same column tripping before them):

| figure | tt | ss_cold | ss_hot | ff_hot | limit |
|---|---|---|---|---|---|
| kick_shift_lsb (worst spacing) | 0.034 | 0.028 | 0.027 | 0.039 | <= 0.2 |
| vb2_dip_mv | 0.18 | 0.15 | 0.15 | 0.21 | |

cmp_load at tt: ramp load
103.5 fF while az1 holds A, 60.8 fF just before a trip and 61.6 fF just after;
charge step at the trip -0.0017 fC; supply current 17.2 uA in auto-zero,
18.4 uA before a trip (A far below it: the mirror's two legs at their limiters'
4.0 uA) and 14.3 uA after it; charge into vb2 at a trip -0.014 fC; trip shift
-0.23 LSB per mV on vb2 and -0.19 LSB per mV on vbt.

## How the benches measure

az_loops opens each auto-zero loop at its switch, which is held off, and closes
it outside the switch through a 0 V probe. The operating point is then the
auto-zero one, and each loop is measured with the other one closed. Middlebrook's
double injection at the probe (one .ac with a series voltage, one with a shunt
current) gives the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), loading included. The
switches' on-resistance (a few kOhm) is left out.

noise is an estimate from .noise, because ngspice has no periodic noise analysis
and its devices are silent in a transient. The column (pixel source follower,
select, colsink, 2 pF line) and the comparator sit at their trip operating point
with az1 and az2 low, and each auto-zero loop and FD are closed at DC only,
through noiseless 1 TH inductors. The output noise density, over the squared gain
from the column line to the output at 10 kHz, is weighted by the
reset-minus-signal transfer 4 sin^2(pi f dT), with dT = 881 clocks (7.3 us,
mid-scale at M = 1). The auto-zero kT/C is sampled before both samples of a row
and cancels in the result, so it is not counted. flicker_share is the 1/f part of
the result's variance, K/f with K taken at 10 kHz above the white floor read at
1 MHz, both shaped by the chain's gain. one_sample_uv is integrated from 1 kHz,
below which the auto-zero about a row earlier takes the noise out.

cmp_kick feeds six live comparators and a replica group of 255 (comparator_rep
mult=255) from one bias block. The group loads and kicks vbt, vb2, az1, az2 and
the ramp as 255 columns that trip together, the worst case of a flat image. At
the pixel transfer the replicas fall by 100 LSB in run A and by 164 LSB in run B,
and live column k by 100 + dk LSB (dk = 1, 2, 4, 8, 16, 32), so it crosses dk
counts after the replicas in run A and before them in run B. The two transfers
differ by 64 LSB, which the lines forget in the 240 clocks before the signal
ramp. shift_k_lsb is column k's ls_down output time in run A less that in run B,
in clocks, and kick_shift_lsb is the largest |shift_k_lsb|. vb2_dip_mv and
vbt_dip_mv are the largest moves of each line from its level before the
replicas' crossing over the next 64 clocks of run A.

cmp_load runs one comparator through a row whose column falls by 1.0 V at 4 us,
and a ramp at the real slope through the trip (about 2.23 V) to 2.31 V. The
comparator hangs on ideal followers of the bias lines, each through an ammeter, so
the charge it moves is measured without the line's own response. The ramp loads
are read 25-10 mV before and 10-25 mV after the trip level, and the charge step at
the trip is the charge from 10 mV below to 10 mV above it less what those loads
account for. The line charges are taken over the pixel transfer (3.9-4.5 us), the
ramp with its trip (4.5-13.9 us) and the reset (13.9-15 us). Two more runs step
vb2, then vbt, by 1 mV after the auto-zero and give the trip shift per mV
(dtrip_vb2_lsb_per_mv, dtrip_vbt_lsb_per_mv).

## Plots

From the run folders of the CI run at 6dd6b95 (`make plots`), extracted core:

- plots/cmp_sequence.png: two signal ramps with the eight outputs (tt), and the
  full-height ramp's reset followed by the dark crossings.
- plots/cmp_delay.png: decision delay against the ramp crossing's count in the
  window after a full-height ramp, each corner.
- plots/cmp_loops.png: both auto-zero loop gains, each corner.

## What the channel must know

- The ramp-side load of a column moves by 1.6 fF between far below its trip and
  past it (from the pair's gate-source capacitance, bootstrapped far below the
  trip and half as much near it); the ramp is sized against it (ip/ramp.sp).
- The preamp draws 0.125 uA more from vbt's mirror for its tail cascode gate, and
  stage2 1.3 uA from vb2's for its own load reference.
