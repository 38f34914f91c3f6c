`timescale 1ps/1ps
module tb_model;
  localparam int  N      = 256;
  localparam int  TCLK   = 8333;
  localparam real V_RST  = 1.7;          // column reset level
  localparam int  FRACS  = 16;           // phases across one count, each sample

  logic clk = 0, rst_n = 0, start = 0;
  logic [2:0]  m_log2 = 0;
  logic [10:0] n_sig = 1344;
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

  // code density: steps of 1/per_count of a count from one count below zero to
  // one count above the 1.0 V swing, every row spread over the whole swing
  task automatic sweep(int per_count);
    int levels, rows;
    real count_v, step [N];
    count_v = u_model.slope0 * TCLK * 1.0e-12;
    levels = int'($ceil((1.0 + 2.0 * count_v) / count_v * per_count)) + 1;
    rows = (levels + N - 1) / N;
    for (int r = 0; r < rows; r++) begin
      for (int c = 0; c < N; c++) begin
        step[c] = (-1.0 + real'(c * rows + r) / per_count) * count_v;
        u_model.set_column(c, V_RST, V_RST - step[c]);
      end
      run_row(0, 1344);
      for (int c = 0; c < N; c++)
        if (c * rows + r < levels) $display("sweep %.9e %0d", step[c], result(c));
    end
    $display("sweep_levels %0d", levels);
  endtask

  // read noise: FRACS x FRACS columns, whose own offsets spread their reset
  // crossings and whose dark levels spread their signal crossings evenly across
  // one count, so each sample meets the count's quantization at every phase
  task automatic noise(int ml2, int rows);
    real count_v;
    count_v = u_model.slope0 * TCLK * 1.0e-12;
    for (int c = 0; c < N; c++) begin
      u_model.set_column(c, V_RST, V_RST - count_v * (c % FRACS) / FRACS);
      u_model.set_offset(c, count_v * ((c / FRACS) % FRACS) / FRACS);
    end
    for (int r = 0; r < rows; r++) begin
      run_row(ml2, 1344);
      for (int c = 0; c < N; c++)
        $display("noise %0d %0d %0d", 1 << ml2, c % (FRACS * FRACS), result(c));
    end
  endtask

  // one row at the levels of a file: "column reset_v signal_v", N lines
  task automatic agree(string path, int ml2);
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
    run_row(ml2, 1344);
    $display("row_us = %.4f", ($realtime - t0) / 1.0e6);
    for (c = 0; c < N; c++)
      $display("agree column %0d: res = %0d cross_r = %.6f cross_s = %.6f", c, result(c),
               u_model.first_decision[c][0], u_model.first_decision[c][1]);
  endtask

  initial begin
    string params, mode, levels;
    int seed, rows, ml2;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "tb_model: no +params");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("rows=%d", rows)) rows = 16;
    u_model.load_params(params);
    u_model.set_seed(seed);
    repeat (4) @(posedge clk);
    rst_n = 1;
    repeat (4) @(posedge clk);

    // one row to leave the ramp's first start behind
    for (int c = 0; c < N; c++) u_model.set_column(c, V_RST, V_RST);
    run_row(0, 1344);

    if (mode == "sweep") begin
      u_model.noise_on = 0;
      sweep(16);
    end else if (mode == "noise") begin
      u_model.noise_on = 1;
      if ($test$plusargs("every_m")) begin
        for (int k = 0; k <= 4; k++) noise(k, rows);
      end else begin
        noise(0, rows);
        noise(2, rows);
      end
    end else if (mode == "agree") begin
      u_model.noise_on = 0;
      if (!$value$plusargs("levels=%s", levels)) $fatal(1, "tb_model: no +levels");
      if (!$value$plusargs("m_log2=%d", ml2)) ml2 = 0;
      agree(levels, ml2);
    end else
      $fatal(1, "tb_model: unknown mode %s", mode);
    $display("tb_model done");
    $finish;
  end
endmodule
