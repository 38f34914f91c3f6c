# Channel decks: the clock as a digital source

Seen: in the clean-clone CI run at 6dd6b95, channel_full took 2011 s at tt,
the agreement bench ran past its 60 minutes at ss_cold, and the whole of
.ci/run came close to two hours (spec 4753 s, faults 1434 s).

Cause: a 3 us stretch of channel_full's deck at tt, run alone with `rusage`,
took 287 s for 12943 accepted time points, 0.23 ns apart on average, about 18
a clock period. The clock was an analog PULSE with 0.3 ns edges into the
logic's bridge. Each of its four corners a period is a breakpoint, after which
ngspice cuts the step to a tenth of the distance to the next breakpoint (30
ps), and the steps take several points to grow back.

Fix: the clock is an XSPICE d_osc at 120 MHz that drives the logic's clock
input directly (benches/lib/gen_row.py, make rows); it rises at 20.15 ns +
k tclk plus 10 ps, where the analog clock crossed half swing, and runs from
time zero. The same 3 us stretch: 4894 points, 108 s. channel_full and
channel_m2 at tt, `signoff sim ... --corner tt`, the two at once: 405 s and
319 s.

What moved at tt (old: the CI run at 6dd6b95; new: the two runs above and an
agreement run at tt, all on the decks of 4f27cde):

| figure | analog clock | digital clock |
|---|---|---|
| crossings (cross_s), columns 1-4 | 40.339 / 376.125 / 714.087 / 1059.35 | 40.3385 / 376.12 / 714.078 / 1059.35 |
| reset crossing d | 57.9808 counts | 57.9778 counts |
| codes, channel_full | -18 / 318 / 656 / 1001 | -17 / 319 / 657 / 1002 |
| codes_full (code_error_lsb) | 0.413 LSB | 0.801 LSB |
| codes_m2 (code_error_lsb) | 0.652 LSB | 0.659 LSB |
| agreement code_diff at tt | 1 LSB | 0 LSB |
| analog_power_uw | 78.4666 uW | 78.4672 uW |

The unquantized results moved by at most 0.01 count and the sequencer's
edges came 70-100 ps earlier, yet every code moved up by one. The reset
crossing lies 0.978 count into its window, 0.02 count (180 ps) before a
clock edge. With the analog clock, the logic saw each edge at the first time
point after the source crossed half swing, 0 to 150 ps late depending on
where the steps fell, so the edges that start the windows and the edge that
counts the reset crossing did not lag alike. That is the cause as far as
these runs show: the lag itself was not measured edge by edge. The digital
clock has no such lag; the model, which places its count boundary from the level_shift bench,
already gave the codes the transistors now give.
