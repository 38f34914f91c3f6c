# Counter power counting every clock

Seen: the counter of the first landing (a synchronous low nibble and latch-gated
upper twelve bits), taken through the stock flow at 120 MHz, drew 161 uW counting
every clock (typical Liberty, activity from the routed netlist's simulation). With
the column's analog 75.9 uW that leaves about 54 uW for the counter, and the plan
aims at 45.

Cause: a flip-flop of sg13g2_stdcell draws 5-6 uW at 120 MHz with its data held
and 10-13 uW when it toggles on every clock, and a clock gate 4-5 uW at 120 MHz.
Every cell on the free clock costs about as much as a toggling bit on a quarter of
the clocks, and the flow's default clock tree adds buffers to each gated clock.

Fix, in steps. Each figure is counter_flow.power_uw from `bash flow/counter_flow.sh`
(OR_SEED 1, typical Liberty, the M = 1 signal window with every clock counting),
routed with no violation and positive slack at both corners unless said.

| step | change | power_uw |
|---|---|---|
| 1 | every bit behind its own clock gate, gate i clocked by gate i-1 (a cascade) and passing only while bit i-1 is one; 2-flop synchroniser; flow defaults | no figure: clock_tree_synthesis balanced the cascade with 400 delay buffers and placement failed |
| 2 | as 1, the tree built on clk alone without insertion delay (3 clock buffers) | 73.9 |
| 3 | the two low bits on the free clock with enables, the cascade from bit 2 | 74.4 (3 buffers now drive 6 sinks, 11 uW) |
| 4 | one clock buffer inserted before clock tree synthesis, no tree; flip-flops mapped to sg13g2_sdfrbpq_1 (scan input held off: 5.2 uW held, 9.6 toggling, against 6.4 and 11.3 for sg13g2_dfrbpq_1); only inputs buffered | 61.9 |
| 5 | one synchroniser flop instead of two | 55.6 |
| 6 | the low two bits as a Gray pair, each flop toggling on every other count | 51.0 |
| 7 | the upper fourteen bits clocked by the Gray pair's wrap (one edge in four clocks) instead of a gate on the free clock; they count down as their complement after clr, so inversion flips one flag and toggles none of them | 43.4 |

Step 7 is rtl/counter.sv as it stands: 43.45 uW counting every clock, 37.68 and
42.06 uW averaged over M = 1 and M = 16 rows with full windows.

A denser placement (utilisation 60%, density 0.85, at step 5) read 55.62 uW
against 55.64 and a hold slack of -0.01 ns at the slow corner, so the floorplan
stayed at 30%.

The ripple chain of the plan (every upper bit clocked by the bit below it through
a clock multiplexer and a gate, with a generated clock a stage) was not built. The
form of step 7 keeps one generated clock and draws under the 45 uW aim.

The scan flop of step 4 reads low only because its Liberty has no CLK power for
the functional toggle states (note "Counter power read low on the scan flop"),
so the flow now keeps the stock sg13g2_dfrbpq_1, and the counter draws 50.31 uW
counting every clock (with the sequencer lines' real edges), above the 45 uW aim.
