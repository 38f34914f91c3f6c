// pier-slope: integrated clock gate (ICG) for the column counter.
//
// A latch that is transparent while clk is low holds the enable through the
// high phase, so gclk = clk & en_latched makes no glitch and no partial pulse.
// This is the function of the kit's sg13g2_lgcp_1 cell; the counter's flow maps
// this module onto that cell. The latch also clears on rst_n, so that after a
// reset with clk held high the gated clock is known (the reset test fails on any
// unknown output).
module clock_gate (
    input  logic clk,    // free-running column clock, 120 MHz
    input  logic rst_n,  // asynchronous reset, active low
    input  logic en,     // enable, from flops clocked on the rising edge of clk
    output logic gclk    // gated clock: pulses only in cycles where en was high
);
  logic en_latched;

  always_latch begin
    if (!rst_n) en_latched = 1'b0;
    else if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;
endmodule
