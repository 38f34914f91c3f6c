module channel_logic #(
    parameter int N   = 4,             // live columns
    parameter int AZ1 = 48,            // sequencer: az1 release count
    parameter int AZ2 = AZ1 + 5        // sequencer: az2 release count (sets d)
) (
    // The co-simulation build reorders ports, so the top has one input and one
    // output vector; the first bit of a d_cosim pin list is the MSB.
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
