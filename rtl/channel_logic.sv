// pier-slope: the logic of N live columns (one sequencer, N counters), as the top
// that ngspice co-simulates through d_cosim. The co-simulation build reorders
// ports, so the top has one input vector and one output vector; in each the
// first-listed bit (the d_cosim pin list's first entry) is the MSB.
//
//   vin  [N+16:0] = {clk, rst_n, start, m_log2[2:0], n_sig[10:0], cmp[N-1:0]}
//   vout [16N+8:0] = {clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done,
//                     res[N-1][15:0], ..., res[0][15:0]}
//
// So in a d_cosim pin list the inputs read: clk rst_n start m2 m1 m0 n10 .. n0
// cmp[N-1] .. cmp[0]; the outputs: clr pix_rst pix_tx ramp_rst az1 az2 win inv
// done, then column N-1 bit 15 .. bit 0, ..., column 0 bit 15 .. bit 0.
module channel_logic #(
    parameter int N   = 4,             // live columns
    parameter int AZ1 = 24,            // sequencer: az1 release count
    parameter int AZ2 = AZ1 + 5        // sequencer: az2 release count (sets d)
) (
    input  logic [N+16:0]   vin,
    output logic [16*N+8:0] vout
);
  logic        clk, rst_n, start;
  logic [2:0]  m_log2;
  logic [10:0] n_sig;
  logic [N-1:0] cmp;
  assign {clk, rst_n, start, m_log2, n_sig, cmp} = vin;

  logic clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done;
  logic [N-1:0][15:0] res;

  sequencer #(.AZ1(AZ1), .AZ2(AZ2)) u_seq (
      .clk, .rst_n, .start, .m_log2, .n_sig,
      .clr, .pix_rst, .pix_tx, .ramp_rst, .az1, .az2, .win, .inv, .done
  );

  for (genvar c = 0; c < N; c++) begin : g_col
    counter u_cnt (
        .clk, .rst_n, .clr, .cmp(cmp[c]), .win, .inv, .res(res[c])
    );
  end

  assign vout = {clr, pix_rst, pix_tx, ramp_rst, az1, az2, win, inv, done, res};
endmodule
