# pier-slope logic: counter, sequencer and their co-simulation top

Figures below come from the runs named beside them (Icarus, Yosys, ngspice with the
Verilated top); none is from a routed netlist yet.

## counter (rtl/counter.sv), one per column

`counter (clk, rst_n, clr, cmp, win, inv, res[15:0])`

- cmp passes a 2-flop synchroniser. A crossed latch arms only after the synchronised
  cmp was seen low inside the window (win high), so a comparator still recovering
  from the previous ramp cannot stop a count early; once armed, the first
  synchronised cmp high stops the count for the rest of the window.
- Count of one window: the window clocks before the stopping clock, or the whole
  window (W) if cmp never crosses. A cmp edge arriving between window clocks k-1
  and k counts D = min(k + 1, W); the constant 1 (synchroniser) cancels in the
  subtraction.
- clr presets all ones; inv inverts every bit (BWI). With clr, M reset windows,
  inv, M signal windows: res = sum(Ds) - sum(Dr) exactly, 16-bit two's complement,
  read with log2(M) fractional bits. Largest sum: M = 16, n_sig = 2047, 32752.
  Inverting every bit turns x into -x - 1, so the preset of -1 plus sum(Dr)
  becomes -sum(Dr).
- Power form: synchronous low nibble with clock-gated upper 12 bits (two ICGs,
  rtl/clock_gate.sv, the function of sg13g2_lgcp_1). The nibble is clocked only on
  clr, inv or a counting clock; the upper bits only on clr, inv or a nibble carry
  (1 clock in 16). Free-running on clk: the 2 synchroniser flops, 2 flags and the
  two ICG latches. Chosen over the ripple BWI chain because it needs no generated
  clocks in the constraints and res is settled one clock after the last window
  clock. The counter's routed flow, not built yet, is to map each ICG onto
  sg13g2_lgcp_1. The power figure waits for the routed netlist (OpenSTA).
- rst_n is asynchronous and clears every flop and both ICG latches, so the gated
  clocks are known after a reset with clk held high.
- Yosys (`make synth`, generic cells): 111 cells, 20 flops, 2 latches.

## sequencer (rtl/sequencer.sv), shared

`sequencer #(T_PIX=60, T_SET1=120, AZ1=22, AZ2=AZ1+5, PRE_LEN=40, T_GAP=32,
T_RWIN=64, T_TX=60, T_SET2=180, T_TAIL=4) (clk, rst_n, start, m_log2[2:0],
n_sig[10:0], clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done)`

Row, in clocks from the edge S at which start is taken (a state entered at edge E
holds until E + length; a window opened at edge b has window clocks b+1 .. b+W):

| edge (from S) | state | outputs |
|---|---|---|
| 0 | CLR, 1 | clr |
| 1 | PIX_RST, 60 | pix_rst |
| 61 | SETTLE1, 120 | - |
| 181 | PRE, 40 | ramp_rst low; az1 high for 22 clocks, az2 for 27 |
| 221 | GAP, 32 | ramp_rst high |
| 253 + 96 i | RWIN i (i = 0..M-1), 64 | ramp_rst low, win |
| then | GAP, 32, after each reset window | ramp_rst high |
| 253 + 96 M | INV, 1 | inv |
| +1 | PIX_TX, 60 | pix_tx |
| +61 | SETTLE2, 180 | - |
| +241 + (n_sig + 32) j | SWIN j (j = 0..M-1), n_sig | ramp_rst low, win |
| between | GAP, 32 (none after the last) | ramp_rst high |
| after the last | TAIL, 4 | - |
| end | IDLE | done high until the next start |

At M = 2, n_sig = 128 the windows open at S+253, S+349, S+686, S+846 and done rises
at S+978 (demonstration deck, below). Idle: ramp_rst, az1, az2 high; win, clr, inv,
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
| self-check, rows at M = 1, 2, 4, 8, 16, m_log2 = 5, 6, 7, M = 16 at n_sig = 2047, n_sig = 1344, negative results, recovering comparators, back-to-back rows without rst_n, start held | `make selfcheck` (Icarus, tests/tb_logic.sv, N = 4, fixed seed) | 129 passed, 0 failed; failures = 0; modes_checked = 5 |
| reset: no unknown output bit, reset with clk held high and with clk running | `make reset` (Icarus, tests/tb_reset.sv) | unknown_bits = 0 |
| synthesis | `make synth` (Yosys read_slang, generic) | counter 111 cells, sequencer 312 cells, 0 check problems |
| d_cosim demonstration, M = 2, n_sig = 128, N = 4 | `make logic_demo`, part of `make unit` (ngspice 45, benches/logic_demo.sp) | res = 109, 0, 161, -60 (expected 109, 0, 161, -60); window, az and done edges as planned; demo_errors = 0 |

The demonstration deck drives each cmp input from a pulse source. To make a window
opened at edge b count D, the source rises half a clock after edge b + D - 2, and
it falls 8 clocks into the ramp reset that follows the window. Its counts:

| column | reset counts | signal counts | res |
|---|---|---|---|
| 0 | 40, 41 | 90, 100 | 190 - 81 = 109 |
| 1 | 35, 35 | 36, 34 | 70 - 70 = 0 |
| 2 | 50, 45 | no crossing (128, 128) | 256 - 95 = 161 |
| 3 | 30, 60 (high for the first 4 clocks of the first window, as a recovering comparator) | 20, 10 | 30 - 90 = -60 |

The self-check catches, when planted by hand in a copy: clr presetting 0 instead of
all ones (56 failures), a latch that does not wait for cmp low (45), an upper-bit
gate that ignores the nibble carry (55).
