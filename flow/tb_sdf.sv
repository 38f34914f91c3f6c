`timescale 1ps/1ps
module tb_sdf;
  localparam int TCLK    = 8333;         // 120 MHz
  localparam int COLUMNS = 4;
  localparam int MAXW    = 32;           // 2 x 16 windows

  // cmp edges are kept this far from every clock edge at the counter's port.
  // The routed synchroniser samples cmp about 0.1-0.3 ns away from the RTL's
  // ideal edge (clock buffer against cmp's input buffer), and its setup and
  // hold add under 0.2 ns. An edge inside that aperture may land a clock either
  // side, so it has no single expected count.
  localparam int APERTURE = 1000;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [2:0]  m_log2 = '0;
  logic [10:0] n_sig = 11'd128;
  logic clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done;
  logic [COLUMNS-1:0] cmp = '0;

  // the clock's own grid: rising edges at TCLK - TCLK/2 + n TCLK, exactly
  initial forever begin
    #(TCLK - TCLK/2) clk = 1'b1;
    #(TCLK/2) clk = 1'b0;
  end

  sequencer u_seq (
      .clk, .rst_n, .start, .m_log2, .n_sig,
      .clr, .pix_rst, .pix_tx, .ramp_rst, .az1, .az2, .win, .inv, .done
  );

  // sequencer lines at the near and the far column
  int near_ps, far_ps;
  logic [3:0] lines, near_lines, far_lines;
  assign lines = {rst_n, clr, win, inv};
  always @(lines) near_lines <= #(near_ps) lines;
  always @(lines) far_lines <= #(far_ps) lines;

  string sdf;
  logic [15:0] res_rtl [COLUMNS], res_near [COLUMNS], res_far [COLUMNS];

  for (genvar c = 0; c < COLUMNS; c++) begin : g_column
    logic [15:0] rtl_q, near_q, far_q;

    counter_rtl u_rtl (.clk, .rst_n, .clr, .cmp(cmp[c]), .win, .inv, .res(rtl_q));
    counter u_near (.clk, .rst_n(near_lines[3]), .clr(near_lines[2]), .cmp(cmp[c]),
                    .win(near_lines[1]), .inv(near_lines[0]), .res(near_q));
    counter u_far (.clk, .rst_n(far_lines[3]), .clr(far_lines[2]), .cmp(cmp[c]),
                   .win(far_lines[1]), .inv(far_lines[0]), .res(far_q));

    initial begin
      string file;
      if ($value$plusargs("sdf=%s", file)) begin
        $sdf_annotate(file, u_near);
        $sdf_annotate(file, u_far);
      end
    end

    assign res_rtl[c]  = rtl_q;
    assign res_near[c] = near_q;
    assign res_far[c]  = far_q;
  end

  // shortest clock edge to res change of a routed counter: the annotated
  // delays are in force only if it is above zero
  int clock_to_res = TCLK;
  int last_edge = 0;
  always @(posedge clk) last_edge = $time;
  always @(g_column[0].near_q)
    if (rst_n && $time - last_edge < clock_to_res) clock_to_res = $time - last_edge;

  // stimulus of the current row
  int kcross [COLUMNS][MAXW];   // cmp rises between window clocks k-1 and k; 0 = never
  int rec    [COLUMNS][MAXW];   // window clocks that cmp stays high into the window
  int rose   [COLUMNS][MAXW];   // k of the edge actually made, 0 = none
  int wlen_seen [MAXW];
  int m_row, n_row;
  int clr_count = 0;
  int seed = 7;
  int results = 0, failures = 0;

  function automatic int draw(int lo, int hi);
    int r;
    r = $random(seed);
    if (r < 0) r = -r;
    return lo + r % (hi - lo + 1);
  endfunction

  // crossings are drawn up to 100 clocks into a reset window and 8 past a
  // signal window, so some windows close with no crossing
  task automatic draw_row();
    for (int c = 0; c < COLUMNS; c++)
      for (int w = 0; w < MAXW; w++) begin
        rec[c][w]    = (w > 0 && draw(0, 2) == 0) ? draw(1, 6) : 0;
        kcross[c][w] = (draw(0, 9) == 0) ? 0
                     : draw(rec[c][w] + 3, (w < m_row) ? 100 : n_row + 8);
        rose[c][w]   = 0;
      end
  endtask

  // cmp edge at an asynchronous time inside the coming clock period
  task automatic edge_later(int c, logic level);
    cmp[c] <= #(draw(APERTURE, TCLK - APERTURE)) level;
  endtask

  // window monitor on the RTL's own view of win and clr
  int widx = -1, wedge = 0;
  bit win_q = 1'b0;

  always @(posedge clk) begin
    if (clr) begin
      widx = -1;
      clr_count++;
    end
    if (win) begin
      if (!win_q) begin
        widx++;
        wedge = 0;
      end
      wedge++;
      if (widx < MAXW) begin
        wlen_seen[widx] = wedge;
        for (int c = 0; c < COLUMNS; c++) begin
          if (rec[c][widx] > 0 && wedge == rec[c][widx]) edge_later(c, 1'b0);
          if (kcross[c][widx] > 0 && wedge == kcross[c][widx] - 1) begin
            edge_later(c, 1'b1);
            rose[c][widx] = kcross[c][widx];
          end
        end
      end
    end else if (win_q) begin
      // ramp reset: cmp falls, or rises and stays high into a recovering window
      for (int c = 0; c < COLUMNS; c++)
        edge_later(c, (widx + 1 < 2 * m_row && rec[c][widx + 1] > 0));
    end
    win_q = win;
  end

  function automatic int count_of(int c, int w);
    return (rose[c][w] > 0 && rose[c][w] < wlen_seen[w]) ? rose[c][w] : wlen_seen[w];
  endfunction

  task automatic compare(int c, string what, logic [15:0] expected);
    results += 2;
    if (res_rtl[c] !== expected) begin
      failures++;
      $display("FAIL: %s col %0d: RTL res %0d, arithmetic %0d", what, c,
               $signed(res_rtl[c]), $signed(expected));
    end
    if (res_near[c] !== res_rtl[c]) begin
      failures++;
      $display("FAIL: %s col %0d: near routed res %0d, RTL %0d", what, c,
               $signed(res_near[c]), $signed(res_rtl[c]));
    end
    if (res_far[c] !== res_rtl[c]) begin
      failures++;
      $display("FAIL: %s col %0d: far routed res %0d, RTL %0d", what, c,
               $signed(res_far[c]), $signed(res_rtl[c]));
    end
  endtask

  // a row's stimulus, then start for one clock
  task automatic start_row(int ml2, int ns);
    m_row = (ml2 > 4) ? 16 : (1 << ml2);
    n_row = ns;
    draw_row();
    @(negedge clk);
    m_log2 = 3'(ml2);
    n_sig  = 11'(ns);
    start  = 1'b1;
    @(negedge clk);
  endtask

  // one row; with hold set, start stays high and the next row's m_log2 and
  // n_sig are set once this row has started
  task automatic run_row(int ml2, int ns, bit hold = 0, int next_ml2 = 0, int next_ns = 128);
    int sum, clr_before;
    clr_before = clr_count;
    start_row(ml2, ns);
    if (hold) begin
      while (clr_count == clr_before) @(negedge clk);
      m_log2 = 3'(next_ml2);
      n_sig  = 11'(next_ns);
    end else begin
      start = 1'b0;
    end
    while (done) @(negedge clk);
    while (!done) @(negedge clk);
    for (int c = 0; c < COLUMNS; c++) begin
      sum = 0;
      for (int w = 0; w < 2 * m_row; w++)
        sum += (w < m_row) ? -count_of(c, w) : count_of(c, w);
      compare(c, $sformatf("m_log2=%0d n_sig=%0d", ml2, ns), 16'(sum));
    end
    $display("row m_log2=%0d n_sig=%0d: res %0d %0d %0d %0d", ml2, ns,
             $signed(res_rtl[0]), $signed(res_rtl[1]), $signed(res_rtl[2]), $signed(res_rtl[3]));
  endtask

  // a row cut by rst_n in its first signal window: every result reads 0
  task automatic reset_row(int ml2, int ns);
    start_row(ml2, ns);
    start = 1'b0;
    while (!(widx == m_row && wedge > ns / 2)) @(posedge clk);
    rst_n <= 1'b0;
    repeat (3) @(negedge clk);
    for (int c = 0; c < COLUMNS; c++) compare(c, "reset mid-row", 16'd0);
    @(posedge clk);
    rst_n <= 1'b1;
    for (int c = 0; c < COLUMNS; c++) edge_later(c, 1'b0);
    repeat (4) @(negedge clk);
  endtask

  initial begin
    if (!$value$plusargs("sdf=%s", sdf) || !$value$plusargs("near_ps=%d", near_ps) ||
        !$value$plusargs("far_ps=%d", far_ps)) begin
      $display("tb_sdf: give +sdf=FILE +near_ps=N +far_ps=N");
      $finish;
    end
    $display("sdf = %s", sdf);
    $display("lines = %0d ps near, %0d ps far", near_ps, far_ps);

    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    repeat (4) @(posedge clk);

    run_row(0, 128);
    run_row(1, 200);
    run_row(2, 64);
    run_row(3, 128);
    run_row(4, 128);
    run_row(4, 2047);
    run_row(0, 2047);
    run_row(2, 1500);
    reset_row(2, 128);
    run_row(1, 128);
    run_row(1, 128, 1, 3, 96);      // back to back from here
    run_row(3, 96, 1, 0, 300);
    run_row(0, 300, 1, 4, 64);
    run_row(4, 64, 1, 2, 128);
    run_row(2, 128);
    run_row(5, 100);

    $display("clock_to_res_ps = %0d", clock_to_res);
    $display("results = %0d", results);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound the run by clock count: a run that ends here has failed
  initial begin
    repeat (200_000) @(posedge clk);
    $display("FAIL: run ended early at %0d results", results);
    $display("clock_to_res_ps = %0d", clock_to_res);
    $display("results = %0d", results);
    $display("failures = %0d", failures + 1);
    $finish;
  end
endmodule
