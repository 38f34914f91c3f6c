`timescale 1ps/1ps
module logic_bench;
  localparam int     N       = 8;
  localparam longint TCLK    = 8334;              // ps, 120 MHz within 0.01%
  localparam int     T_RWIN  = 96;
  localparam int     MAXW    = 40;
  localparam int     BOUND   = 150000;            // clocks
  localparam real    T       = 1.0 / 120.0e6;     // the model's clock period, s
  localparam real    V_RESET = 1.7;

  logic clk = 0, rst_n = 0, start = 0;
  logic [2:0]  m_log2 = 0;
  logic [10:0] n_sig = 128;
  logic done, win;
  logic [N-1:0] cmp;
  logic [N-1:0][15:0] res;

  channel_model #(.N(N)) u_model (.clk, .rst_n, .start, .m_log2, .n_sig, .done, .win, .cmp, .res);

  always #(TCLK / 2) clk = ~clk;

  // rows
  localparam int ROWS = 16;
  int  row_m_log2 [ROWS] = '{0, 1, 2, 3, 4, 5, 2, 7, 4, 0, 3, 6, 1, 0, 2, 4};
  int  row_n_sig  [ROWS] = '{128, 128, 128, 200, 128, 128, 1360, 100, 2047,
                             1360, 64, 128, 128, 1360, 1360, 256};
  bit  row_noise  [ROWS] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1};
  // start stays high after the row, so the next one follows at once
  bit  row_held   [ROWS] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0};

  // column roles
  typedef enum int {DARK, LIT, NEGATIVE, BEYOND, ABOVE, DEAD, ANY} role_t;

  function automatic role_t role_of(int c);
    case (c)
      0:       return DARK;       // signal level at the reset level
      1, 2:    return LIT;        // crosses inside the signal window
      3:       return NEGATIVE;   // above its reset level, below the trip reference
      4:       return BEYOND;     // beyond full scale and the signal window
      5:       return ABOVE;      // above its reset level by more than the trip reference
      6:       return DEAD;       // never trips
      default: return ANY;        // anywhere from early to past the window
    endcase
  endfunction

  function automatic string role_name(role_t r);
    case (r)
      DARK:     return "dark";
      LIT:      return "lit";
      NEGATIVE: return "negative";
      BEYOND:   return "beyond full scale";
      ABOVE:    return "above reset";
      DEAD:     return "never trips";
      default:  return "any";
    endcase
  endfunction

  // seeded draws (xorshift32), alike in every simulator
  int unsigned rng = 32'd2463534242;

  function automatic real uniform(real low, real high);
    rng ^= rng << 13;
    rng ^= rng >> 17;
    rng ^= rng << 5;
    return low + (high - low) * real'(rng) / 4294967296.0;
  endfunction

  real v_signal [N];

  // levels of a row's columns, steps drawn in counts of the ramp
  task automatic set_levels(int width);
    real count_v, step;
    count_v = u_model.slope0 * T;
    for (int c = 0; c < N; c++) begin
      case (role_of(c))
        LIT:      step = uniform(0.0, width - 75.0) * count_v;
        NEGATIVE: step = -uniform(3.0e-3, 15.0e-3);
        BEYOND:   step = (width + 40.0) * count_v > 1.1 ? (width + 40.0) * count_v : 1.1;
        ABOVE:    step = -uniform(0.05, 0.2);
        ANY:      step = uniform(-15.0, width + 20.0) * count_v;
        default:  step = 0.0;
      endcase
      v_signal[c] = V_RESET - step;
      u_model.set_column(c, V_RESET, v_signal[c]);
    end
  endtask

  // edges seen in the row's windows
  int      windows;
  int      width    [MAXW];
  int      counted  [N][MAXW];   // clocks the window counts, D
  int      crossing [N][MAXW];   // window clock of the low-then-high edge, 0 none
  bit      high     [N][MAXW];   // cmp never seen low in the window
  int      decided  [N][MAXW];   // clock interval of the model's decision
  realtime opened;
  int      low_at   [N];         // clock (0 = the opening edge) that first saw cmp low
  int      cross_at [N];
  int      on_edge;              // cmp edges at a rising clock edge, where sampling is undecided
  logic [N-1:0] cmp_q;

  // clocks from the window's opening edge to the first one at or after t
  function automatic int clocks_to(realtime t);
    longint span;
    span = longint'(t - opened);
    return int'((span + TCLK - 1) / TCLK);
  endfunction

  // smallest j with decision <= j T, as the model applies its edges
  function automatic int interval_of(real decision);
    int j;
    j = $rtoi(decision / T);
    if (j < 1) j = 1;
    while (decision > j * T) j++;
    while (j > 1 && decision <= (j - 1) * T) j--;
    return j;
  endfunction

  always @(posedge win) if (rst_n) begin
    opened = $realtime;
    for (int c = 0; c < N; c++) begin
      low_at[c] = cmp[c] ? -1 : 0;
      cross_at[c] = 0;
    end
    // a comparator that never trips: its line drops 2.5 V after the auto-zero,
    // out of every window's reach
    if (windows == 0)
      for (int c = 0; c < N; c++)
        if (role_of(c) == DEAD) u_model.set_column(c, V_RESET - 2.5, V_RESET - 2.5);
  end

  always @(cmp) begin
    int j;
    for (int c = 0; c < N; c++)
      if (cmp[c] !== cmp_q[c]) begin
        if (longint'($realtime - TCLK / 2) % TCLK == 0) on_edge++;
        if (win) begin
          j = clocks_to($realtime);
          if (!cmp[c] && low_at[c] < 0) low_at[c] = j;
          if (cmp[c] && low_at[c] >= 0 && j > low_at[c] && cross_at[c] == 0) cross_at[c] = j;
        end
      end
    cmp_q = cmp;
  end

  always @(negedge win) if (rst_n) begin
    int w;
    w = windows;
    if (w < MAXW) begin
      width[w] = clocks_to($realtime);
      if (longint'($realtime - opened) % TCLK != 0) on_edge++;
      // an edge between window clocks k - 1 and k counts k, and a window without one counts its length
      for (int c = 0; c < N; c++) begin
        crossing[c][w] = cross_at[c];
        counted[c][w] = (cross_at[c] > 0 && cross_at[c] < width[w]) ? cross_at[c] : width[w];
        high[c][w] = (low_at[c] < 0);
        decided[c][w] = interval_of(u_model.decision[c]);
      end
    end
    windows++;
  end

  // checks
  int passed = 0, failed = 0;
  bit mode_seen [5], mode_failed [5];

  task automatic check(bit ok, string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  // what a window of column c should show: 0 no edge, 1 an edge, 2 high throughout
  function automatic int expected_kind(int c, int w, int m);
    bit signal;
    signal = (w >= m);
    if (role_of(c) == DEAD) return 0;
    if (signal && role_of(c) == ABOVE) return 2;
    if (signal && role_of(c) == BEYOND) return 0;
    return (decided[c][w] <= width[w]) ? 1 : 0;
  endfunction

  function automatic string kind_name(int kind);
    case (kind)
      1:       return "an edge";
      2:       return "high throughout";
      default: return "no edge";
    endcase
  endfunction

  function automatic int seen_kind(int c, int w);
    if (crossing[c][w] > 0) return 1;
    if (high[c][w]) return 2;
    return 0;
  endfunction

  task automatic check_row(int r);
    int m, n, expected, kind, mode, failed_before;
    string edges, line, noise;
    failed_before = failed;
    mode = (row_m_log2[r] > 4) ? 4 : row_m_log2[r];
    m = 1 << mode;
    n = row_n_sig[r];

    check(windows == 2 * m, $sformatf("row %0d: %0d windows, expected %0d", r, windows, 2 * m));
    edges = "";
    for (int w = 0; w < 2 * m && w < windows && w < MAXW; w++)
      if (width[w] != ((w < m) ? T_RWIN : n) && edges == "")
        edges = $sformatf("window %0d has %0d clocks, expected %0d", w, width[w], (w < m) ? T_RWIN : n);
    check(edges == "", $sformatf("row %0d: %s", r, edges));
    check(on_edge == 0, $sformatf("row %0d: %0d cmp or win edges off the expected clock phase", r, on_edge));

    line = "";
    for (int c = 0; c < N; c++) begin
      // the column's edges, as its levels and the model's decisions have them
      edges = "";
      for (int w = 0; w < 2 * m && w < windows && w < MAXW; w++) begin
        kind = expected_kind(c, w, m);
        if (edges == "" && (seen_kind(c, w) != kind ||
                            (kind == 1 && crossing[c][w] != decided[c][w])))
          edges = $sformatf("window %0d: %s at clock %0d, expected %s (the model's decision in clock %0d)",
                            w, kind_name(seen_kind(c, w)), crossing[c][w], kind_name(kind), decided[c][w]);
      end
      check(edges == "", $sformatf("row %0d column %0d (%s): %s", r, c, role_name(role_of(c)), edges));

      // res = sum over signal windows less sum over reset windows
      expected = 0;
      for (int w = 0; w < 2 * m && w < windows && w < MAXW; w++)
        expected += (w < m) ? -counted[c][w] : counted[c][w];
      check(res[c] == 16'(expected), $sformatf("row %0d column %0d (%s): res %0d, expected %0d",
                                               r, c, role_name(role_of(c)), $signed(res[c]), expected));
      if (role_of(c) == NEGATIVE)
        check(expected < 0, $sformatf("row %0d column %0d: result %0d is not negative", r, c, expected));
      line = {line, $sformatf(" %0d", $signed(res[c]))};
    end

    mode_seen[mode] = 1;
    if (failed > failed_before) mode_failed[mode] = 1;
    noise = "off";
    if (row_noise[r]) noise = "on";
    $display("row %0d (m_log2 %0d, M %0d, n_sig %0d, noise %s): res%s", r, row_m_log2[r], m, n, noise, line);
    windows = 0;
    on_edge = 0;
  endtask

  // a row's inputs, set at a rising clock edge, where the model reads none of them
  task automatic program_row(int r);
    u_model.noise_on = row_noise[r];
    set_levels(row_n_sig[r]);
  endtask

  initial begin
    string params;
    int modes;
    if (!$value$plusargs("params=%s", params)) params = "tests/cases/logic_params.txt";
    u_model.load_params(params);
    u_model.set_seed(11);
    cmp_q = cmp;
    program_row(0);
    repeat (4) @(posedge clk);
    rst_n = 1;
    repeat (4) @(posedge clk);
    windows = 0;
    on_edge = 0;
    @(negedge clk);
    m_log2 = row_m_log2[0][2:0];
    n_sig = row_n_sig[0][10:0];
    start = 1;

    for (int r = 0; r < ROWS; r++) begin
      if (!row_held[r]) begin
        @(negedge clk);
        start = 0;
      end

      // the row has started: a held start takes the next row's m_log2 and n_sig now
      @(posedge win);
      @(negedge clk);
      if (row_held[r] && r + 1 < ROWS) begin
        m_log2 = row_m_log2[r + 1][2:0];
        n_sig = row_n_sig[r + 1][10:0];
      end

      @(posedge done);
      @(negedge clk);
      check_row(r);

      @(posedge clk);
      if (r + 1 < ROWS) begin
        program_row(r + 1);
        if (!row_held[r]) begin
          @(negedge clk);
          m_log2 = row_m_log2[r + 1][2:0];
          n_sig = row_n_sig[r + 1][10:0];
          start = 1;
        end
      end
    end

    modes = 0;
    for (int i = 0; i < 5; i++) modes += (mode_seen[i] && !mode_failed[i]) ? 1 : 0;
    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $display("modes_checked = %0d", modes);
    $finish;
  end

  // the run ends on a count of clocks, and without figures when it gets there
  int clocks = 0;
  always @(posedge clk) begin
    clocks++;
    if (clocks == BOUND) begin
      $display("FAIL: no end after %0d clocks", BOUND);
      $display("%0d passed, %0d failed", passed, failed + 1);
      $finish;
    end
  end
endmodule
