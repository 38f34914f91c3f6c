// pier-slope: reset test of the logic (Icarus, four-state). Every flop and latch
// starts unknown; with inputs at known levels, rst_n low for a few clocks must
// leave no output bit of the top (sequencer and N counters) unknown, and none may
// turn unknown in the idle clocks after reset. Case 1 holds clk high through the
// whole reset (the clock gates' latches never open); case 2 runs clk through it.
// Prints unknown_bits, the count of unknown output bits seen after reset.
`timescale 1ps/1ps
module tb_reset;
  localparam int N = 4;
  localparam int TCLK = 8333;
  logic clk = 1'b1, rst_n = 1'b1, start = 1'b0;
  logic [2:0]  m_log2 = 3'd1;
  logic [10:0] n_sig  = 11'd128;
  logic [N-1:0] cmp = '0;
  logic [16*N+8:0] vout;
  logic run_clk = 1'b0;
  int unknown = 0;

  channel_logic #(.N(N)) dut (.vin({clk, rst_n, start, m_log2, n_sig, cmp}), .vout(vout));

  always #(TCLK/2) if (run_clk) clk = ~clk;

  task automatic count_unknown(string when);
    int n;
    n = 0;
    for (int i = 0; i <= 16*N+8; i++) if (vout[i] !== 1'b0 && vout[i] !== 1'b1) n++;
    if (n > 0) $display("unknown output bits %s: %0d", when, n);
    unknown += n;
  endtask

  initial begin
    // case 1: reset with clk high and no clock edge at all
    #1000 rst_n = 1'b0;
    #(3*TCLK) count_unknown("in reset, clk held high");
    rst_n = 1'b1;
    #(TCLK/4) count_unknown("after reset, clk still high");
    run_clk = 1'b1;
    repeat (8) begin
      @(negedge clk); count_unknown("idle clocks after reset (case 1)");
    end
    // case 2: reset again with the clock running, then a start
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    count_unknown("in reset, clk running");
    rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk); count_unknown("idle clocks after reset (case 2)");
    end
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (400) begin
      @(negedge clk); count_unknown("row start after reset");
    end
    $display("unknown_bits = %0d", unknown);
    $finish;
  end
endmodule
