module sequencer #(
    parameter int T_PIX   = 60,        // pix_rst and pix_tx pulse, clocks
    parameter int T_SET1  = 120,       // settle after pixel reset
    parameter int AZ1     = 48,        // az1 falls at this count of the pre-ramp
    parameter int AZ2     = AZ1 + 5,   // az2 falls here: sets d = 58 +- 4 LSB (as measured)
    parameter int PRE_LEN = 68,        // pre-ramp length
    parameter int T_GAP   = 32,        // ramp reset between ramps
    parameter int T_RWIN  = 96,        // reset window
    parameter int T_TX    = 60,        // transfer pulse
    parameter int T_SET2  = 180,       // settle after transfer
    parameter int T_TAIL  = 4          // counts settle before done
) (
    input  logic        clk,
    input  logic        rst_n,     // asynchronous reset, active low
    input  logic        start,     // start a row (sampled in idle)
    input  logic [2:0]  m_log2,    // CMS factor M = 2^m_log2, clamped to 16
    input  logic [10:0] n_sig,     // signal window, clocks (1360 full, 128 short)
    output logic        clr,
    output logic        pix_rst,
    output logic        pix_tx,
    output logic        ramp_rst,
    output logic        az1,
    output logic        az2,
    output logic        win,
    output logic        inv,
    output logic        done
);
  typedef enum logic [3:0] {
    S_IDLE, S_CLR, S_PIX_RST, S_SETTLE1, S_PRE, S_PRE_GAP, S_RWIN, S_RGAP,
    S_INV, S_PIX_TX, S_SETTLE2, S_SWIN, S_SGAP, S_TAIL
  } state_t;

  state_t      state, state_nx;
  logic [10:0] timer, timer_nx;      // clocks spent in the state so far
  logic [4:0]  sample, sample_nx;    // windows done in this half-row
  logic [4:0]  m_cur, m_nx;          // M of this row (1..16)
  logic [10:0] nsig_cur, nsig_nx;    // n_sig of this row
  logic        done_nx;

  // M = 2^min(m_log2, 4)
  logic [4:0] m_req;
  always_comb begin
    case (m_log2)
      3'd0:    m_req = 5'd1;
      3'd1:    m_req = 5'd2;
      3'd2:    m_req = 5'd4;
      3'd3:    m_req = 5'd8;
      default: m_req = 5'd16;
    endcase
  end

  // length of each timed state, clocks
  function automatic logic [10:0] state_len(state_t s, logic [10:0] nsig);
    case (s)
      S_PIX_RST: state_len = 11'(T_PIX);
      S_SETTLE1: state_len = 11'(T_SET1);
      S_PRE:     state_len = 11'(PRE_LEN);
      S_PRE_GAP,
      S_RGAP,
      S_SGAP:    state_len = 11'(T_GAP);
      S_RWIN:    state_len = 11'(T_RWIN);
      S_PIX_TX:  state_len = 11'(T_TX);
      S_SETTLE2: state_len = 11'(T_SET2);
      S_SWIN:    state_len = nsig;
      S_TAIL:    state_len = 11'(T_TAIL);
      default:   state_len = 11'd1;     // S_CLR, S_INV
    endcase
  endfunction

  // next state
  always_comb begin
    state_nx  = state;
    timer_nx  = timer + 11'd1;
    sample_nx = sample;
    m_nx      = m_cur;
    nsig_nx   = nsig_cur;
    done_nx   = done;

    if (state == S_IDLE) begin
      timer_nx = 11'd0;
      // Capture the row's M and n_sig here. With start held high this is the
      // clock after done rises, so they must be set during the previous row.
      if (start) begin
        state_nx = S_CLR;
        m_nx     = m_req;
        nsig_nx  = (n_sig == 11'd0) ? 11'd1 : n_sig;
        done_nx  = 1'b0;
      end
    end else if (timer == state_len(state, nsig_cur) - 11'd1) begin
      timer_nx = 11'd0;
      case (state)
        S_CLR:     state_nx = S_PIX_RST;
        S_PIX_RST: state_nx = S_SETTLE1;
        S_SETTLE1: state_nx = S_PRE;
        S_PRE:     state_nx = S_PRE_GAP;
        S_PRE_GAP: begin
          state_nx  = S_RWIN;
          sample_nx = 5'd0;
        end
        S_RWIN: begin
          state_nx  = S_RGAP;
          sample_nx = sample + 5'd1;
        end
        S_RGAP:    if (sample == m_cur) state_nx = S_INV;
                   else                 state_nx = S_RWIN;
        S_INV:     state_nx = S_PIX_TX;
        S_PIX_TX:  state_nx = S_SETTLE2;
        S_SETTLE2: begin
          state_nx  = S_SWIN;
          sample_nx = 5'd0;
        end
        S_SWIN: begin
          sample_nx = sample + 5'd1;
          if (sample + 5'd1 == m_cur) state_nx = S_TAIL;
          else                        state_nx = S_SGAP;
        end
        S_SGAP:    state_nx = S_SWIN;
        S_TAIL: begin
          state_nx = S_IDLE;
          done_nx  = 1'b1;
        end
        default:   state_nx = S_IDLE;
      endcase
    end
  end

  // Decode the outputs from the next state and register them, so that no output
  // glitches on its way to the level shifters and switch gates.
  logic clr_nx, pix_rst_nx, pix_tx_nx, ramp_rst_nx, az1_nx, az2_nx, win_nx, inv_nx;
  always_comb begin
    clr_nx      = (state_nx == S_CLR);
    pix_rst_nx  = (state_nx == S_PIX_RST);
    pix_tx_nx   = (state_nx == S_PIX_TX);
    win_nx      = (state_nx == S_RWIN) || (state_nx == S_SWIN);
    inv_nx      = (state_nx == S_INV);
    ramp_rst_nx = !((state_nx == S_PRE) || win_nx);
    // auto-zero: closed in idle and up to the pre-ramp, released in it, then held
    case (state_nx)
      S_IDLE, S_CLR, S_PIX_RST, S_SETTLE1: begin
        az1_nx = 1'b1;
        az2_nx = 1'b1;
      end
      S_PRE: begin
        az1_nx = (timer_nx < 11'(AZ1));
        az2_nx = (timer_nx < 11'(AZ2));
      end
      default: begin
        az1_nx = 1'b0;
        az2_nx = 1'b0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_IDLE;
      timer    <= 11'd0;
      sample   <= 5'd0;
      m_cur    <= 5'd1;
      nsig_cur <= 11'd1;
      done     <= 1'b0;
      clr      <= 1'b0;
      pix_rst  <= 1'b0;
      pix_tx   <= 1'b0;
      ramp_rst <= 1'b1;
      az1      <= 1'b1;
      az2      <= 1'b1;
      win      <= 1'b0;
      inv      <= 1'b0;
    end else begin
      state    <= state_nx;
      timer    <= timer_nx;
      sample   <= sample_nx;
      m_cur    <= m_nx;
      nsig_cur <= nsig_nx;
      done     <= done_nx;
      clr      <= clr_nx;
      pix_rst  <= pix_rst_nx;
      pix_tx   <= pix_tx_nx;
      ramp_rst <= ramp_rst_nx;
      az1      <= az1_nx;
      az2      <= az2_nx;
      win      <= win_nx;
      inv      <= inv_nx;
    end
  end
endmodule
