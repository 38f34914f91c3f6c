module counter (
    input  logic        clk,    // 120 MHz counter clock
    input  logic        rst_n,  // asynchronous reset, active low
    input  logic        clr,    // preset the count to all ones (row start)
    input  logic        cmp,    // comparator, asynchronous; high = ramp crossed
    input  logic        win,    // counting window (reset or signal ramp)
    input  logic        inv,    // bit-wise inversion between reset and signal
    output logic [15:0] res     // sum(Ds) - sum(Dr), two's complement
);
  // 2-flop synchroniser on cmp
  logic cmp_meta, cmp_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_meta <= 1'b0;
      cmp_sync <= 1'b0;
    end else begin
      cmp_meta <= cmp;
      cmp_sync <= cmp_meta;
    end
  end

  // crossed latch, armed only after cmp was seen low in the window
  // Arm on a low cmp_sync first, so a comparator still recovering from the
  // previous ramp cannot stop the count early.
  logic armed, crossed;
  logic stop;   // this window clock stops (or has stopped) the count
  logic inc;    // this clock adds one to the count
  assign stop = crossed | (armed & cmp_sync);
  assign inc  = win & ~stop;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed   <= 1'b0;
      crossed <= 1'b0;
    end else if (!win) begin
      armed   <= 1'b0;
      crossed <= 1'b0;
    end else begin
      armed   <= armed | ~cmp_sync;
      crossed <= stop;
    end
  end

  // count register, gated low nibble and gated upper 12 bits
  logic [3:0]  low;
  logic [11:0] high;
  logic        low_en, high_en, low_clk, high_clk;

  // clr has priority over inv, inv over counting (the sequencer never overlaps them).
  assign low_en  = clr | inv | inc;
  assign high_en = clr | inv | (inc & (&low));

  clock_gate u_cg_low  (.clk(clk), .rst_n(rst_n), .en(low_en),  .gclk(low_clk));
  clock_gate u_cg_high (.clk(clk), .rst_n(rst_n), .en(high_en), .gclk(high_clk));

  always_ff @(posedge low_clk or negedge rst_n) begin
    if (!rst_n)   low <= 4'h0;
    else if (clr) low <= 4'hF;
    else if (inv) low <= ~low;
    else          low <= low + 4'h1;
  end

  always_ff @(posedge high_clk or negedge rst_n) begin
    if (!rst_n)   high <= 12'h000;
    else if (clr) high <= 12'hFFF;
    else if (inv) high <= ~high;
    else          high <= high + 12'h001;  // carry out of the low nibble
  end

  // res is settled one clock after the last window clock (no ripple delay)
  assign res = {high, low};
endmodule
