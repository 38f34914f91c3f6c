// pier-slope: self-checking bench of the logic (sequencer + N counters through the
// co-simulated top channel_logic), Icarus or any SystemVerilog simulator.
//
// Each row draws, per column and window, a comparator crossing k (the rising
// edge arrives between window clocks k-1 and k) or none, and a recovery time rec
// (the comparator is still high from the previous ramp for rec window clocks).
// The known count is D = min(k, W) (one synchroniser stage), or W with no
// crossing, and the bench checks res = sum(Ds) - sum(Dr) in 16-bit two's
// complement. It also checks the row's timing: window count and lengths, the
// pre-ramp's az1/az2 release counts, one clr and one inv a row.
// Rows run back to back with no rst_n between them: M = 1, 2, 4, 8, 16,
// m_log2 = 5 and 7 (clamped to 16), M = 16 at n_sig = 2047 (sum 32752), negative
// results, a full n_sig = 1360 row, M changing row to row, and rows with start
// held high. Prints "N passed, N failed" and the figures failures and
// modes_checked.
`timescale 1ps/1ps
module tb_logic;
  localparam int N      = 4;
  localparam int AZ1    = 48;
  localparam int AZ2    = 53;
  localparam int T_RWIN = 96;
  localparam int TCLK   = 8333;          // 120 MHz
  localparam int MAXW   = 32;            // 2 x 16 windows

  logic clk = 0, rst_n = 0, start = 0;
  logic [2:0]  m_log2 = 0;
  logic [10:0] n_sig  = 128;
  logic [N-1:0] cmp = '0;
  logic [N-1:0] cmp_nx = '0;   // comparator level for the next falling edge
  logic [N+16:0]   vin;
  logic [16*N+8:0] vout;

  assign vin = {clk, rst_n, start, m_log2, n_sig, cmp};
  channel_logic #(.N(N), .AZ1(AZ1), .AZ2(AZ2)) dut (.vin(vin), .vout(vout));

  wire clr      = vout[16*N+8];
  wire pix_rst  = vout[16*N+7];
  wire pix_tx   = vout[16*N+6];
  wire ramp_rst = vout[16*N+5];
  wire az1      = vout[16*N+4];
  wire az2      = vout[16*N+3];
  wire win      = vout[16*N+2];
  wire inv      = vout[16*N+1];
  wire done     = vout[16*N];
  function automatic logic signed [15:0] res_of(int c);
    return vout[16*c +: 16];
  endfunction

  always #(TCLK/2) clk = ~clk;

  // ---- stimulus tables of the current row ------------------------------------
  int kcross [N][MAXW];   // 0 = no crossing in this window
  int rec    [N][MAXW];   // clocks the comparator stays high into the window
  int m_row, n_row;
  int seed = 20240611;
  int passed = 0, failed = 0;
  bit mode_ok [5];

  function automatic int rnd(int lo, int hi);   // uniform lo..hi
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    return lo + (r % (hi - lo + 1));
  endfunction

  function automatic int wlen(int w);
    return (w < m_row) ? T_RWIN : n_row;
  endfunction

  // kind: 0 random, 1 all signal windows uncrossed with short reset counts,
  // 2 negative result (dark signal, late reset crossings)
  task automatic draw_row(int kind);
    for (int c = 0; c < N; c++)
      for (int w = 0; w < 2 * m_row; w++) begin
        int W;
        W = wlen(w);
        rec[c][w] = (w > 0 && rnd(0, 2) == 0) ? rnd(1, 6) : 0;
        case (kind)
          1: kcross[c][w] = (w < m_row) ? rec[c][w] + 3 : 0;
          2: kcross[c][w] = (w < m_row) ? rnd(80, 96) : rec[c][w] + rnd(3, 10);
          default: kcross[c][w] = (rnd(0, 9) == 0) ? 0 : rnd(rec[c][w] + 3, W);
        endcase
      end
  endtask

  function automatic int d_of(int c, int w);
    int W;
    W = wlen(w);
    if (kcross[c][w] == 0) return W;
    return (kcross[c][w] < W) ? kcross[c][w] : W;
  endfunction

  // ---- comparator drivers and row timing monitor ------------------------------
  int widx = -1, wedge = 0, wcount = 0;
  int wlen_seen [MAXW];
  int clr_n = 0, inv_n = 0, pre_clk = 0, az1_fall = -1, az2_fall = -1;
  bit win_q = 0, in_pre = 0;

  always @(posedge clk) begin
    if (clr) begin
      widx = -1; wcount = 0; clr_n++; inv_n = 0;
      pre_clk = 0; az1_fall = -1; az2_fall = -1; in_pre = 0;
    end
    if (inv) inv_n++;
    // pre-ramp: ramp_rst low with win low; count its clocks and the az releases
    if (!ramp_rst && !win) begin
      if (!in_pre) begin in_pre = 1; pre_clk = 0; end
      if (!az1 && az1_fall < 0) az1_fall = pre_clk;
      if (!az2 && az2_fall < 0) az2_fall = pre_clk;
      pre_clk++;
    end
    if (win) begin
      if (!win_q) begin widx++; wedge = 0; wcount++; end
      wedge++;
      if (widx < MAXW) wlen_seen[widx] = wedge;
      for (int c = 0; c < N; c++) if (widx < MAXW) begin
        if (rec[c][widx] > 0 && wedge == rec[c][widx]) cmp_nx[c] = 1'b0;
        if (kcross[c][widx] > 0 && wedge == kcross[c][widx] - 1) cmp_nx[c] = 1'b1;
      end
    end else if (win_q) begin
      // window just ended: ramp reset; the comparator falls, or stays high into
      // the next window when that window tests recovery
      for (int c = 0; c < N; c++) begin
        if (widx + 1 < MAXW && rec[c][widx + 1] > 0) cmp_nx[c] = 1'b1;
        else cmp_nx[c] = 1'b0;
      end
    end
    win_q = win;
  end

  // comparator edges half a clock after the window clock that set them
  always @(negedge clk) cmp = cmp_nx;

  // ---- one row: program, start, wait for done, check --------------------------
  task automatic check(bit ok, string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // hold_start: start stays high, so the next row follows at once; its m_log2 and
  // n_sig (nx_ml2, nx_ns) are set as soon as this row has started, which also
  // shows that the sequencer captures them at start.
  task automatic run_row(int ml2, int ns, int kind, bit hold_start = 0,
                         int nx_ml2 = 0, int nx_ns = 128);
    int m_exp, sum, exp_res, idx;
    m_exp = (ml2 > 4) ? 16 : (1 << ml2);
    m_row = m_exp;
    n_row = ns;
    for (int c = 0; c < N; c++) for (int w = 0; w < MAXW; w++) begin
      kcross[c][w] = 0; rec[c][w] = 0;
    end
    draw_row(kind);
    // first window's recovery: the comparator is high before the row's first
    // window only if the draw says so (rec of window 0 is always 0 here)
    @(negedge clk);
    m_log2 = ml2[2:0];
    n_sig  = ns[10:0];
    start  = 1;
    if (!hold_start) begin
      @(negedge clk);
      start = 0;
    end else begin
      while (clr_n == 0) @(negedge clk);
      m_log2 = nx_ml2[2:0];
      n_sig  = nx_ns[10:0];
    end
    // wait for the end of the row
    @(posedge clk);
    while (!(done && clr_n > 0 && wcount > 0)) @(posedge clk);
    // done is sampled high at this edge: res is final
    for (int c = 0; c < N; c++) begin
      sum = 0;
      for (int w = 0; w < 2 * m_exp; w++)
        sum += (w < m_exp) ? -d_of(c, w) : d_of(c, w);
      exp_res = sum;
      check(res_of(c) == 16'(exp_res),
            $sformatf("m_log2=%0d n_sig=%0d col %0d: res %0d, expected %0d",
                      ml2, ns, c, res_of(c), exp_res));
    end
    check(wcount == 2 * m_exp, $sformatf("m_log2=%0d: %0d windows, expected %0d",
                                         ml2, wcount, 2 * m_exp));
    idx = 1;
    for (int w = 0; w < 2 * m_exp && w < MAXW; w++)
      if (wlen_seen[w] != wlen(w)) idx = 0;
    check(idx == 1, $sformatf("m_log2=%0d: a window length differs", ml2));
    check(az1_fall == AZ1 && az2_fall == AZ2,
          $sformatf("az releases at %0d/%0d, expected %0d/%0d", az1_fall, az2_fall, AZ1, AZ2));
    check(pre_clk == 68, $sformatf("pre-ramp %0d clocks", pre_clk));
    check(clr_n == 1 && inv_n == 1, $sformatf("clr %0d, inv %0d a row", clr_n, inv_n));
    if (failed == 0 && ml2 <= 4) mode_ok[ml2] = 1;
    $display("row m_log2=%0d (M=%0d) n_sig=%0d: res = %0d %0d %0d %0d", ml2, m_exp, ns,
             res_of(0), res_of(1), res_of(2), res_of(3));
    clr_n = 0;
    wcount = 0;
  endtask

  // idle levels after reset
  task automatic check_idle(string when);
    check(ramp_rst === 1 && az1 === 1 && az2 === 1 && win === 0 && clr === 0 &&
          inv === 0 && pix_rst === 0 && pix_tx === 0,
          $sformatf("idle levels %s", when));
  endtask

  initial begin
    int modes;
    repeat (4) @(posedge clk);
    rst_n = 1;
    repeat (4) @(posedge clk);
    check_idle("after reset");
    check(done === 0, "done low after reset");
    run_row(0, 128, 0);         // M = 1
    run_row(1, 128, 0);         // M = 2
    run_row(2, 128, 0);         // M = 4
    run_row(3, 128, 0);         // M = 8
    run_row(4, 128, 0);         // M = 16
    run_row(1, 128, 2);         // negative result
    run_row(5, 128, 0);         // clamps to 16
    run_row(2, 200, 0);         // M falls back to 4, no reset between
    run_row(7, 100, 0);         // clamps to 16
    run_row(4, 2047, 1);        // sum(Ds) = 32752, long carries
    run_row(0, 1360, 0);        // full signal window
    run_row(1, 128, 0, 1, 3, 64);   // start held high: rows back to back
    run_row(3, 64, 0, 1, 6, 128);
    run_row(6, 128, 0, 0);
    start = 0;
    repeat (3) @(posedge clk);
    check_idle("after the last row");
    modes = 0;
    for (int i = 0; i < 5; i++) modes += mode_ok[i];
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("modes_checked = %0d", modes);
    $finish;
  end

  // bound the run by count, not by time
  initial begin
    #(64'd20_000 * TCLK * 30);
    $display("FAIL: timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end
endmodule
