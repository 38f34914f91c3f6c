# pier-slope logic: counter, sequencer and their co-simulation top

Figures below come from the runs named beside them (Icarus, Verilator, Yosys,
ngspice with the Verilated top, and the stock OpenROAD flow for the routed counter).

## counter (rtl/counter.sv), one per column

`counter (clk, rst_n, clr, cmp, win, inv, res[15:0])`

| port | direction | function |
|---|---|---|
| clk | in | 120 MHz counter clock, one line from the array |
| rst_n | in | asynchronous reset, active low; res reads 0 after it |
| clr | in | presets the count to all ones (row start), from the sequencer |
| cmp | in | comparator through ls_down, asynchronous; high once the ramp has crossed |
| win | in | counting window (a reset or signal ramp), from the sequencer |
| inv | in | bit-wise inversion between the reset and signal halves, from the sequencer |
| res[15:0] | out | sum(Ds) - sum(Dr), two's complement with log2(M) fractional bits, read after done |

Function:

- cmp passes one synchroniser flop. A crossed flag arms only after the synchronised
  cmp was seen low inside the window, so a comparator still recovering from the
  previous ramp cannot stop a count early. Once armed, the first synchronised cmp
  high stops the count for the rest of the window.
- Count of one window: a cmp edge arriving between window clocks k-1 and k counts
  D = min(k, W), and a window in which cmp never crosses counts W.
- clr presets all ones and inv inverts every bit, so with clr, M reset windows, inv
  and M signal windows res = sum(Ds) - sum(Dr) exactly. Inverting every bit turns x
  into -x - 1, so the preset of -1 plus sum(Dr) becomes -sum(Dr). Largest sum: M =
  16, n_sig = 2047, 32752.
- clr loads the low pair at the clock that sees it and releases the upper bits'
  clear one clock later; inv is carried out one clock after it is seen. res is
  valid two clocks after inv, and within 10 ns of the last counting clock, well
  before done.

Structure, chosen for power (the synchronous low nibble of the first landing drew
161 uW routed; note "Counter power counting every clock" has each step):

| part | clock | cells | notes |
|---|---|---|---|
| synchroniser | clk | 1 flop | a metastable output has the rest of the period, about 6 ns past the logic behind it, to resolve |
| flags and row control (armed, crossed, clr_seen, inv_seen, hold_carry, up_down) | clk through one clock gate | 6 flops | clocked only on the clocks that change them, so still while counting |
| low pair (res[1:0]) | clk | 2 flops | a Gray pair (00 01 11 10): each flop toggles on every other count; inversion toggles gray1 alone |
| upper bits (res[15:2]) | the carry clock: gray1 falling, through one gate | 14 flops, 14 clock gates | gate i passes a pulse of gate i-1 only when bit i-1 carries; the bits count down as their complement while up_down is high |

The carry clock has at most one edge in four clocks, when the low pair wraps.
clr clears the upper bits and sets up_down, so they read all ones; inv flips
up_down, so they read inverted and count up from there, and none of them toggles.
hold_carry blocks the carry clock from the clock after clr or inv until the clock
after they are carried out, so neither the low pair's inversion nor a flip of
up_down reaches the upper bits as an edge. rst_n clears every flop.

The clock gates are the function of sg13g2_lgcp_1 (rtl/clock_gate.sv, a latch open
while the clock is low and an AND); the flow binds each to that cell
(flow/clock_gate_cell.sv).

## Routed counter (flow/)

`make counter_flow`, and the bench counter_flow, run flow/counter_flow.sh: the
stock flow (platform ihp-sg13g2, 120 MHz, utilisation 30%, CORNERS = slow fast,
OR_SEED 1), then OpenSTA on the routed netlist and its extracted parasitics
(6_final.v, 6_final.spef), one Liberty corner a session, and flow/read_reports.py,
which reads every report and fails on a missing or unparsed one.

| setting | value | reason |
|---|---|---|
| clock | 8.333 ns, 0.1 ns uncertainty, one sg13g2_buf_1 at the input and no tree (flow/clock_buffer.tcl) | the clock arrives on one line; each gate drives its own bit and the next gate |
| carry clock | generated from clk, divided by 4, at the first upper gate's output | at most one edge in four clocks |
| clr, win, inv, rst_n | input delay 3.0 ns max, 0.3 ns min; transition 0.4 ns max, 0.12 ns min | lines from the shared sequencer, repeated (below) |
| cmp | no input delay, false path | asynchronous, into the synchroniser |
| res | 5 fF load, no output delay | read after done |
| clk to carry clock paths | false path | hold_carry, up_down and the upper bits' clear change only while hold_carry blocks the carry clock |
| flip-flops | sg13g2_dfrbpq_1, the stock mapping | see below |
| derate | 0.95 early, 1.05 late | the specification's 5% |

Each sequencer line runs about 5 mm of Metal4 across the 256 columns (3.2 kOhm,
0.8 pF of wire and 0.8 pF of cell inputs). Unrepeated, its far column would see a
2.9 ns edge (20-80%, the Liberty's measure) from an ideal driver, above the
2.51 ns maximum transition of the counter's first cells. Every line is therefore
repeated by one sg13g2_buf_8 every 64 columns, so each repeater drives 0.8 kOhm
and 0.41 pF. The far column then sees 0.39 ns and 2.8 ns of delay at the slow
Liberty (the sequencer's clock-to-output and four segments), and the near column
0.12 ns and 0.35 ns at the fast Liberty. The SDC takes these edges, and its input
delays (3.0 and 0.3 ns) bound these delays.

Timing counts the data pin of every register, flip-flop and clock gate, except two
by design: the synchroniser's (cmp) and the carry gate's enable (hold_carry alone).
read_reports.py fails the run if any other register's data pin is missing from the
setup or the hold report. The Liberty's maximum transition, capacitance and fanout
are checked on the same netlist and parasitics at each corner (OpenSTA's
report_check_types), and every violating pin is counted.

Power is OpenSTA's on the routed netlist at the typical Liberty (1.2 V, 25 C), its
activity from an Icarus simulation of that netlist in the same run
(flow/tb_power.sv: the RTL sequencer drives clr, win and inv, and cmp never
crosses, so every window clock counts). power_uw is the last signal window of an
M = 1 row at the full-swing n_sig of the channel's full-swing deck
(benches/channel_full.sp), every clock counting. The row averages are over whole
rows, start to done, with every window counted in full. Each simulation's res must
be M x (n_sig - reset window), the reset window measured on win, and a run whose
activity reaches under 95% of the netlist's pins fails.

The flip-flops are the plain sg13g2_dfrbpq_1. The scan flop sg13g2_sdfrbpq_1 with
its scan input held off was used before and read about 11% lower, but only because
its Liberty CLK pin has no internal-power group for the functional toggle states
(D != Q with SCE low), so OpenSTA falls back to a lower unconditioned group. The
counter misses the plan's 45 uW budget.

The same run checks the routed counter's function in two ways:

- The logic's self-check (tests/tb_logic.sv) with the routed counter in place of
  its RTL, at zero delay. Event order resolves the latch-gated cascade's races, so
  this is a function check only.
- A timed self-check (flow/tb_sdf.sv, Icarus with `-gspecify -ginterconnect`). The
  routed delays come from OpenSTA's write_sdf on copies of the netlist, SPEF and
  SDC with plain instance names (flow/sdf_prepare.py), at the slow Liberty taking
  the maxima and at the fast Liberty taking the minima. Icarus ignores path
  conditions and timing checks, so the copy keeps one value a triple, folds each
  conditional path into its unconditional one (largest or smallest delay), and
  drops the checks. The RTL sequencer drives four columns, each with the RTL
  counter and two routed counters, one reached by the lines at the SDC's minimum
  input delay (near column) and one at its maximum (far column). The comparator
  edges are asynchronous, kept 1 ns from every clock edge (the routed
  synchroniser samples 0.1-0.3 ns from the RTL's ideal edge, plus its setup and
  hold), with recovering comparators and windows that never cross. The rows are
  M = 1, 2, 4, 8, 16 and m_log2 = 5, n_sig from 64 to 2047, four rows back to back
  with start held, and one row cut by rst_n in its first signal window. Every
  result of each routed counter is compared with the RTL's, and the RTL's with
  the count of the edges the bench made. A race shows only as a wrong result.
  read_reports.py fails the run on fewer than 128 results, on any SDF error or
  warning, or when no routed res changes later than its clock edge (delays not in
  force). A run cut by the bench's watchdog (200 000 clocks) counts one failure.

Figures of the counter_flow bench in `signoff run signoff/pier_slope.toml` of the
clean-clone CI run at 4a85151 (routed netlist, extracted parasitics, power at the
typical Liberty; the same as `signoff sim` at f40914c but for the power, 50.31,
44.48 and 48.92 uW there with the earlier row timing):

| figure | value |
|---|---|
| route_violations (detailed route and antenna) | 0 |
| setup slack, slow / fast Liberty | 3.72 / 4.57 ns |
| hold slack, slow / fast Liberty | 0.04 / 0.06 ns |
| maximum transition, capacitance and fanout violations, slow / fast Liberty | 0, 0, 0 / 0, 0, 0 |
| power counting every clock (power_uw) | 50.27 uW |
| power, M = 1 row average, full windows | 44.36 uW |
| power, M = 16 row average, full windows | 48.94 uW |
| pins reached by the activity | 367 of 367 |
| routed self-check, zero delay | 129 passed, 0 failed |
| timed self-check, slow Liberty maxima | 128 results, 0 failures |
| timed self-check, fast Liberty minima | 128 results, 0 failures |
| cells | 110 (fill and decap left out), 2252 um2: 23 flip-flops, 15 clock gates, 10 buffers, 3 hold delay cells |

The same flow with the earlier SDC (one 0.5 ns edge on the sequencer lines) read
49.86 uW, setup slack 4.03 / 4.69 ns and hold slack 0.08 / 0.05 ns. The lines'
edges of 0.12-0.4 ns change the flow's repair, and the routed counter draws
0.45 uW more.

## sequencer (rtl/sequencer.sv), shared

`sequencer #(T_PIX=60, T_SET1=120, AZ1=48, AZ2=AZ1+5, PRE_LEN=68, T_GAP=32,
T_RWIN=96, T_TX=60, T_SET2=180, T_TAIL=4) (clk, rst_n, start, m_log2[2:0],
n_sig[10:0], clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done)`

Row, in clocks from the edge S at which start is taken (a state entered at edge E
holds until E + length; a window opened at edge b has window clocks b+1 .. b+W):

| edge (from S) | state | outputs |
|---|---|---|
| 0 | CLR, 1 | clr |
| 1 | PIX_RST, 60 | pix_rst |
| 61 | SETTLE1, 120 | - |
| 181 | PRE, 68 | ramp_rst low; az1 high for 48 clocks, az2 for 53 |
| 249 | GAP, 32 | ramp_rst high |
| 281 + 128 i | RWIN i (i = 0..M-1), 96 | ramp_rst low, win |
| then | GAP, 32, after each reset window | ramp_rst high |
| 281 + 128 M | INV, 1 | inv |
| +1 | PIX_TX, 60 | pix_tx |
| +61 | SETTLE2, 180 | - |
| +241 + (n_sig + 32) j | SWIN j (j = 0..M-1), n_sig | ramp_rst low, win |
| between | GAP, 32 (none after the last) | ramp_rst high |
| after the last | TAIL, 4 | - |
| end | IDLE | done high until the next start |

At M = 2, n_sig = 128 the windows open at S+281, S+409, S+778, S+938 and done rises
at S+1070 (demonstration deck, below). Idle: ramp_rst, az1, az2 high; win, clr, inv,
pix_rst, pix_tx low; done low after reset. az1/az2 stay low from their release to
the end of the row. M = 2^min(m_log2, 4). m_log2 and n_sig are captured at start;
n_sig = 0 reads as 1. start is sampled in idle only. With start held high rows
follow back to back (done is then high for one clock), and the next row's m_log2
and n_sig must be set during the current row. All outputs are flops, decoded from
the next state, so none glitches on its way to the level shifters and switch
gates.
Yosys: 312 cells.

## channel_logic (rtl/channel_logic.sv): the co-simulated top

One sequencer and N counters (parameter N; AZ1, AZ2 passed to the sequencer). The
co-simulation build reorders ports, so the top has one input and one output
vector, MSB first in the d_cosim pin lists:

    vin  [N+16:0]  = {clk, rst_n, start, m_log2[2:0], n_sig[10:0], cmp[N-1:0]}
    vout [16N+8:0] = {clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done,
                      res[N-1][15:0], ..., res[0][15:0]}

Instance line in a deck (N = 4):

    .model logic_n4 d_cosim simulation="$ROOT/build/cosim/channel_logic_n4.so" delay=10p
    alogic [ clk rst_n start m2 m1 m0 n10 ... n0 cmp3 cmp2 cmp1 cmp0 ]
    + [ clr pix_rst pix_tx ramp_rst az1 az2 win inv done
    +   r3_15 ... r3_0  r2_15 ... r2_0  r1_15 ... r1_0  r0_15 ... r0_0 ] logic_n4

(plain ngspice from the project root: `simulation="build/cosim/channel_logic_n4.so"`).
Inputs come through adc_bridge, outputs leave through dac_bridge (out_high = vddl
for the level shifters); set the bridge delays and the d_cosim delay explicitly.
res is read by one dac_bridge per bit and a binary-weighted sum of the final
values in .control, with `gt` (not `>`, a redirection there), then
`res = u - 65536*(u gt 32767)`.

Build: `make cosim` (Verilator, own link code cosim/channel_shim.cpp, objects for
N = 4 and 8), about 9 s wall with `make -j2` on this machine.

## Checks and their last results

| check | run | result |
|---|---|---|
| self-check, rows at M = 1, 2, 4, 8, 16, m_log2 = 5, 6, 7, M = 16 at n_sig = 2047, n_sig = 1360, negative results, recovering comparators, back-to-back rows without rst_n, start held | `make selfcheck` (Icarus, tests/tb_logic.sv, N = 4, fixed seed) | 129 passed, 0 failed; failures = 0; modes_checked = 5 |
| the same self-check compiled by Verilator | `make selfcheck_verilator` (Verilator 5 --binary --timing) | 129 passed, 0 failed |
| logic bench: the channel model's comparator edges (doc/model.md, one stated parameter set, tests/cases/logic_params.txt) into the sequencer and eight counters, 16 rows without rst_n at M = 1, 2, 4, 8, 16 and m_log2 = 5, 6, 7, n_sig 64 to 2047 (M = 16 at 2047), start held, noise on in three rows; dark, lit, negative, beyond full scale, above the reset level by more than the trip reference, never tripping; each count taken from the edge times the bench saw | logic_bench bench, `make logic_bench` (Icarus, tests/logic_bench.sv) | 320 passed, 0 failed; failures = 0; modes_checked = 5 |
| the same self-check on the routed counter (zero delay) | counter_flow bench (Icarus, the platform's cell models) | 129 passed, 0 failed |
| timed self-check: routed counters at the near and far column against the RTL counter, SDF at the slow and fast Liberty | counter_flow bench (Icarus, flow/tb_sdf.sv) | 128 results, 0 failures at each |
| counter through the stock flow | counter_flow bench, `make counter_flow` | section Routed counter |
| report reading of counter_flow: slacks in both orders, a violated slack, "No paths found", an untimed register, low and missing activity annotation, route counts, a short count, design-rule counts (none, a violation present, a missing rule, a garbled line, a worst without violators), the timed self-check (a failure, a cut-off log, the watchdog's early end, a missing SDF, zero delay), the SDF copy (folded conditions, one value a triple, plain names) | `make flow_tests` (tests/test_flow_reports.py, tests/cases/flow_*) | flow_tests: pass |
| reset: no unknown output bit, reset with clk held high and with clk running | `make reset` (Icarus, tests/tb_reset.sv) | unknown_bits = 0 |
| synthesis | `make synth` (Yosys read_slang, generic) | counter 117 cells, sequencer 312 cells, 0 check problems |
| d_cosim demonstration, M = 2, n_sig = 128, N = 4 | `make logic_demo`, part of `make unit` (ngspice 45, benches/logic_demo.sp) | res = 109, 0, 161, -60 (expected 109, 0, 161, -60); window, az and done edges as planned; demo_errors = 0 |

The demonstration deck drives each cmp input from a pulse source. To make a window
opened at edge b count D, the source rises half a clock after edge b + D - 1, and
it falls 8 clocks into the ramp reset that follows the window. Its counts:

| column | reset counts | signal counts | res |
|---|---|---|---|
| 0 | 40, 41 | 90, 100 | 190 - 81 = 109 |
| 1 | 35, 35 | 36, 34 | 70 - 70 = 0 |
| 2 | 50, 45 | no crossing (128, 128) | 256 - 95 = 161 |
| 3 | 30, 60 (high for the first 4 clocks of the first window, as a recovering comparator) | 20, 10 | 30 - 90 = -60 |

The planted fault fault_logic (tests/faults/fault_logic.patch, a flag that arms at
the window's first clock) is caught by logic_bench through `signoff run`. Each of
these slips, made in a scratch copy of rtl/counter.sv, fails the self-check
(Icarus): up_down left low by clr, so the upper bits preset to 0 (56 failures); a
flag that arms without waiting for cmp low (45); a carry gate not blocked at
inversion (30); upper gates that ignore up_down, so the bits count up as their
complement (56).
