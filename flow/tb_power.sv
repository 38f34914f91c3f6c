`timescale 1ps/1ps
module tb_power;
  localparam int TCLK = 8333;            // 120 MHz

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp = 1'b0;
  logic [2:0] m_log2;
  logic clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done;
  logic [15:0] res;
  string scenario;
  int m, wins, nsig;
  int window_clocks = 0, reset_window = 0;

  initial forever begin
    #(TCLK - TCLK/2) clk = 1'b1;
    #(TCLK/2) clk = 1'b0;
  end

  sequencer u_seq (
      .clk, .rst_n, .start, .m_log2, .n_sig(11'(nsig)),
      .clr, .pix_rst, .pix_tx, .ramp_rst, .az1, .az2, .win, .inv, .done
  );

  // the routed counter
  counter dut (.clk, .rst_n, .clr, .cmp, .win, .inv, .res);

  // length of the row's first window, a reset window
  always @(posedge clk) begin
    if (win) window_clocks++;
    else if (window_clocks > 0 && reset_window == 0) reset_window = window_clocks;
  end

  // the comparator never crosses: every window clock counts
  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "";
    if (!$value$plusargs("m_log2=%d", m_log2)) m_log2 = 3'd0;
    if ((scenario != "count" && scenario != "row") || !$value$plusargs("n_sig=%d", nsig)) begin
      $display("tb_power: give +scenario=count or +scenario=row, and +n_sig=N");
      $finish;
    end
    m = 1 << m_log2;
    $dumpfile("activity.vcd");

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;

    if (scenario == "row") begin
      // the whole row, start to done
      $dumpvars(0, dut);
      @(posedge done);
    end else begin
      // the last signal window alone, every clock counting
      wins = 0;
      while (wins < 2 * m) begin
        @(posedge win);
        wins++;
      end
      @(posedge clk);
      $dumpvars(0, dut);
      repeat (nsig) @(posedge clk);
      @(negedge clk);
    end
    $display("scenario = %s", scenario);
    $display("m = %0d", m);
    $display("n_sig = %0d", nsig);
    $display("reset_window = %0d", reset_window);
    $display("res = %0d", $signed(res));
    $display("end_ps = %0t", $time);
    $finish;
  end
endmodule
