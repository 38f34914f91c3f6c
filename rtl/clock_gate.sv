module clock_gate (
    input  logic clk,    // free-running column clock, 120 MHz
    input  logic rst_n,  // asynchronous reset, active low
    input  logic en,     // enable, from flops clocked on the rising edge of clk
    output logic gclk    // gated clock: pulses only in cycles where en was high
);
  logic en_latched;

  // enable latch, transparent while clk is low
  // Clear it on rst_n as well, so gclk is known after a reset with clk held high.
  always_latch begin
    if (!rst_n) en_latched = 1'b0;
    else if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;
endmodule
