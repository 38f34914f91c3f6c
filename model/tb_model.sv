`timescale 1ps/1ps
module tb_model;
  localparam int  N      = 256;
  localparam int  TCLK   = 8333;
  localparam real V_RST  = 1.7;          // column reset level
  localparam int  FRACS  = 16;           // phases across one count, each sample
  localparam real SWING  = 1.0;          // pixel swing, V

  logic clk = 0, rst_n = 0, start = 0;
  logic [2:0]  m_log2 = 0;
  logic [10:0] n_sig = 0;
  logic done, win;
  logic [N-1:0] cmp;
  logic [N-1:0][15:0] res;

  channel_model #(.N(N)) u_model (.clk, .rst_n, .start, .m_log2, .n_sig, .done, .win, .cmp, .res);

  always #(TCLK / 2) clk = ~clk;

  task automatic run_row(int ml2, int ns);
    @(negedge clk);
    m_log2 = ml2[2:0];
    n_sig = ns[10:0];
    start = 1;
    @(negedge clk);
    start = 0;
    @(posedge done);
    @(negedge clk);
  endtask

  function automatic int signed result(int c);
    return int'($signed(res[c]));
  endfunction

  // code transition levels at M = 1, noise off: code k - 1 to k for every k
  // whose transition lies in the 1.0 V swing, each bisected on the column step
  // to resolution_lsb of the mean code width
  // Column c of group g bisects transition first + c * groups + g, so every
  // row spreads its columns over the whole swing, as the code-density rows did,
  // and the ramp carries the trips of a full row.
  task automatic transitions(int ns, real resolution_lsb);
    int code_low, code_high, count, groups, k [N], tries;
    real width_v, low [N], high [N], middle [N];
    bit active [N], bad;

    for (int c = 0; c < N; c++) u_model.set_column(c, V_RST, V_RST - ((c < N / 2) ? 0.0 : SWING));
    run_row(0, ns);
    code_low = result(0);
    code_high = result(N / 2);
    for (int c = 0; c < N; c++)
      if (result(c) != ((c < N / 2) ? code_low : code_high))
        $fatal(1, "tb_model: codes %0d and %0d at the swing's ends differ between columns (column %0d: %0d)",
               code_low, code_high, c, result(c));
    count = code_high - code_low;
    if (count < 2) $fatal(1, "tb_model: %0d codes over the swing", count);
    width_v = SWING / count;
    groups = (count + N - 1) / N;
    $display("transition_span %0d %0d", code_low, code_high);

    for (int g = 0; g < groups; g++) begin
      for (int c = 0; c < N; c++) begin
        active[c] = (c * groups + g < count);
        k[c] = code_low + 1 + c * groups + g;
        middle[c] = active[c] ? (k[c] - code_low - 0.5) * width_v : SWING * c / N;
        low[c] = middle[c] - 2.0 * width_v;
        high[c] = middle[c] + 2.0 * width_v;
      end

      // brackets: the low end below the transition, the high end at or above it,
      // widened twice as far at each try
      tries = 0;
      do begin
        bad = 0;
        for (int c = 0; c < N; c++) u_model.set_column(c, V_RST, V_RST - low[c]);
        run_row(0, ns);
        for (int c = 0; c < N; c++)
          if (active[c] && result(c) >= k[c]) begin
            low[c] -= 2.0 * width_v * (1 << tries);
            bad = 1;
          end
        for (int c = 0; c < N; c++) u_model.set_column(c, V_RST, V_RST - high[c]);
        run_row(0, ns);
        for (int c = 0; c < N; c++)
          if (active[c] && result(c) < k[c]) begin
            high[c] += 2.0 * width_v * (1 << tries);
            bad = 1;
          end
        tries++;
      end while (bad && tries < 6);
      if (bad) $fatal(1, "tb_model: no bracket for a transition of group %0d", g);

      // bisection, every column at once
      while (1) begin
        bad = 0;
        for (int c = 0; c < N; c++) if (active[c] && high[c] - low[c] > resolution_lsb * width_v) bad = 1;
        if (!bad) break;
        for (int c = 0; c < N; c++) begin
          middle[c] = 0.5 * (low[c] + high[c]);
          u_model.set_column(c, V_RST, V_RST - middle[c]);
        end
        run_row(0, ns);
        for (int c = 0; c < N; c++)
          if (active[c]) begin
            if (result(c) >= k[c]) high[c] = middle[c];
            else low[c] = middle[c];
          end
      end
      for (int c = 0; c < N; c++)
        if (active[c]) $display("transition %0d %.12e %.3e", k[c], 0.5 * (low[c] + high[c]), high[c] - low[c]);
    end
    $display("transitions %0d", count);
  endtask

  // read noise: FRACS x FRACS columns, whose own offsets spread their reset
  // crossings and whose dark levels spread their signal crossings evenly across
  // one count, so each sample meets the count's quantization at every phase
  task automatic noise(int ml2, int rows, int ns);
    real count_v;
    count_v = u_model.slope0 * TCLK * 1.0e-12;
    for (int c = 0; c < N; c++) begin
      u_model.set_column(c, V_RST, V_RST - count_v * (c % FRACS) / FRACS);
      u_model.set_offset(c, count_v * ((c / FRACS) % FRACS) / FRACS);
    end
    for (int r = 0; r < rows; r++) begin
      run_row(ml2, ns);
      for (int c = 0; c < N; c++)
        $display("noise %0d %0d %0d", 1 << ml2, c % (FRACS * FRACS), result(c));
    end
  endtask

  // one row at the levels of a file: "column reset_v signal_v", N lines
  task automatic agree(string path, int ml2, int ns);
    int fd, n, c;
    real vr, vs;
    int given [N];
    realtime t0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_model: cannot open %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%d %g %g\n", c, vr, vs);
      if (n != 3 || c < 0 || c >= N) $fatal(1, "tb_model: unread line in %s", path);
      u_model.set_column(c, vr, vs);
      given[c]++;
    end
    $fclose(fd);
    for (c = 0; c < N; c++) if (given[c] != 1) $fatal(1, "tb_model: column %0d given %0d times", c, given[c]);
    t0 = $realtime;
    run_row(ml2, ns);
    $display("row_us = %.4f", ($realtime - t0) / 1.0e6);
    for (c = 0; c < N; c++)
      $display("agree column %0d: res = %0d cross_r = %.6f cross_s = %.6f", c, result(c),
               u_model.first_decision[c][0], u_model.first_decision[c][1]);
  endtask

  // delay against step at each level, between levels and beyond them
  task automatic delays();
    int k;
    k = u_model.levels;
    for (int i = 0; i < k; i++)
      $display("delay_level %0d %.9e %.9e", i + 1, u_model.step_s[i], u_model.delay_s[i]);
    $display("delay_at %.9e %.9e", u_model.step_s[0] - 0.1, u_model.delay_at(u_model.step_s[0] - 0.1));
    for (int i = 0; i < k; i++) begin
      $display("delay_at %.9e %.9e", u_model.step_s[i], u_model.delay_at(u_model.step_s[i]));
      if (i + 1 < k)
        $display("delay_at %.9e %.9e", 0.75 * u_model.step_s[i] + 0.25 * u_model.step_s[i + 1],
                 u_model.delay_at(0.75 * u_model.step_s[i] + 0.25 * u_model.step_s[i + 1]));
    end
    $display("delay_at %.9e %.9e", u_model.step_s[k - 1] + 0.1, u_model.delay_at(u_model.step_s[k - 1] + 0.1));
  endtask

  initial begin
    string params, mode, levels;
    int seed, rows, ml2, ns;
    real resolution;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "tb_model: no +params");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("rows=%d", rows)) rows = 16;
    u_model.load_params(params);
    u_model.set_seed(seed);
    if (mode == "delays") delays();
    else begin
      if (!$value$plusargs("n_sig=%d", ns) || ns < 1 || ns > 2047) $fatal(1, "tb_model: no +n_sig (1 to 2047)");
      repeat (4) @(posedge clk);
      rst_n = 1;
      repeat (4) @(posedge clk);

      // one row to leave the ramp's first start behind
      for (int c = 0; c < N; c++) u_model.set_column(c, V_RST, V_RST);
      run_row(0, ns);

      if (mode == "transitions") begin
        u_model.noise_on = 0;
        if (!$value$plusargs("resolution=%g", resolution)) resolution = 5.0e-4;
        transitions(ns, resolution);
      end else if (mode == "noise") begin
        u_model.noise_on = 1;
        if ($test$plusargs("every_m")) begin
          for (int k = 0; k <= 4; k++) noise(k, rows, ns);
        end else begin
          noise(0, rows, ns);
          noise(2, rows, ns);
        end
      end else if (mode == "agree") begin
        u_model.noise_on = 0;
        if (!$value$plusargs("levels=%s", levels)) $fatal(1, "tb_model: no +levels");
        if (!$value$plusargs("m_log2=%d", ml2)) ml2 = 0;
        agree(levels, ml2, ns);
      end else
        $fatal(1, "tb_model: unknown mode %s", mode);
    end
    $display("tb_model done");
    $finish;
  end
endmodule
