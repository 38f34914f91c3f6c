`timescale 1ps/1ps
module channel_model #(
    parameter int N = 4                  // columns on the shared ramp
) (
    input  logic               clk,      // 120 MHz counter clock
    input  logic               rst_n,
    input  logic               start,
    input  logic [2:0]         m_log2,
    input  logic [10:0]        n_sig,
    output logic               done,
    output logic               win,
    output logic [N-1:0]       cmp,      // comparator edges, as the counters see them
    output logic [N-1:0][15:0] res
);
  localparam real T   = 1.0 / 120.0e6;
  localparam real LSB = 1.0 / 1024.0;
  localparam int  NFL = 13;              // flicker processes, half a decade apart

  // logic (RTL)
  logic clr, pix_rst, pix_tx, ramp_rst, az1, az2, inv;

  sequencer u_seq (
      .clk, .rst_n, .start, .m_log2, .n_sig,
      .clr, .pix_rst, .pix_tx, .ramp_rst, .az1, .az2, .win, .inv, .done
  );

  for (genvar c = 0; c < N; c++) begin : g_col
    counter u_cnt (.clk, .rst_n, .clr, .cmp(cmp[c]), .win, .inv, .res(res[c]));
  end

  // block figures, as the benches print them
  localparam int KMAX = 12;              // delay levels of the cmp_delay bench, at most
  real slope_v_per_ms, d_lsb, d_counts, current_change_pct, top_current_change_pct;
  real reset_residue_lsb, ramp_top_v, vrst_held_v, trip_shift_lsb, trip_lead_counts;
  real delay_ns_k [KMAX], step_v_k [KMAX], delay_ns, delay_raw_ns, recovery_ns;
  real offset_mv, droop_lsb_93us, kick_lsb_per_column, count_boundary_ns;
  real input_uv, flicker_share, dt_us, ramp_dark_uv, ramp_full_uv, ramp_full_1k_uv;
  localparam int NPAR = 23;
  bit [NPAR-1:0] loaded;
  bit [KMAX-1:0] delay_loaded, step_loaded;
  int levels;                            // delay levels given, K

  // N of a figure named prefix + N, 1 <= N <= KMAX; 0 for any other name
  function automatic int level_of(string name, string prefix);
    string tail;
    int n;
    if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return 0;
    tail = name.substr(prefix.len(), name.len() - 1);
    for (int i = 0; i < tail.len(); i++)
      if (tail[i] < "0" || tail[i] > "9") return 0;
    n = tail.atoi();
    return (n >= 1 && n <= KMAX && tail[0] != "0") ? n : 0;
  endfunction

  task automatic set_param(string name, real value);
    int k, delay_level, step_level;
    k = -1;
    delay_level = level_of(name, "cmp_delay.delay_ns_k");
    step_level = level_of(name, "cmp_delay.step_v_k");
    if      (name == "ramp.slope_v_per_ms"            ) begin slope_v_per_ms = value; k = 0; end
    else if (name == "ramp.d_lsb"                     ) begin d_lsb = value; k = 1; end
    else if (name == "ramp.d_counts"                  ) begin d_counts = value; k = 2; end
    else if (name == "ramp.current_change_pct"        ) begin current_change_pct = value; k = 3; end
    else if (name == "ramp.top_current_change_pct"    ) begin top_current_change_pct = value; k = 4; end
    else if (name == "ramp.reset_residue_lsb"         ) begin reset_residue_lsb = value; k = 5; end
    else if (name == "ramp.ramp_top_v"                ) begin ramp_top_v = value; k = 6; end
    else if (name == "ramp.vrst_held_v"               ) begin vrst_held_v = value; k = 7; end
    else if (name == "ramp.trip_shift_lsb"            ) begin trip_shift_lsb = value; k = 8; end
    else if (name == "ramp.trip_lead_counts"          ) begin trip_lead_counts = value; k = 9; end
    else if (name == "cmp_delay.delay_ns"             ) begin delay_ns = value; k = 10; end
    else if (name == "cmp_delay.delay_raw_ns"         ) begin delay_raw_ns = value; k = 11; end
    else if (name == "cmp_delay.recovery_ns"          ) begin recovery_ns = value; k = 12; end
    else if (name == "offset.offset_mv"               ) begin offset_mv = value; k = 13; end
    else if (name == "offset.droop_lsb_93us"          ) begin droop_lsb_93us = value; k = 14; end
    else if (name == "noise.input_uv"                 ) begin input_uv = value; k = 15; end
    else if (name == "noise.flicker_share"            ) begin flicker_share = value; k = 16; end
    else if (name == "noise.dt_us"                    ) begin dt_us = value; k = 17; end
    else if (name == "noise.ramp_dark_uv"             ) begin ramp_dark_uv = value; k = 18; end
    else if (name == "noise.ramp_full_uv"             ) begin ramp_full_uv = value; k = 19; end
    else if (name == "noise.ramp_full_1k_uv"          ) begin ramp_full_1k_uv = value; k = 20; end
    else if (name == "cmp_kick.kick_lsb_per_column"   ) begin kick_lsb_per_column = value; k = 21; end
    else if (name == "level_shift.count_boundary_ns"  ) begin count_boundary_ns = value; k = 22; end
    else if (delay_level > 0) begin
      if (delay_loaded[delay_level - 1]) begin
        $display("channel_model: figure %s given twice", name);
        $fatal(1);
      end
      delay_ns_k[delay_level - 1] = value;
      delay_loaded[delay_level - 1] = 1'b1;
    end else if (step_level > 0) begin
      if (step_loaded[step_level - 1]) begin
        $display("channel_model: figure %s given twice", name);
        $fatal(1);
      end
      step_v_k[step_level - 1] = value;
      step_loaded[step_level - 1] = 1'b1;
    end else begin
      $display("channel_model: unknown figure %s", name);
      $fatal(1);
    end
    if (k >= 0) begin
      if (loaded[k]) begin
        $display("channel_model: figure %s given twice", name);
        $fatal(1);
      end
      loaded[k] = 1'b1;
    end
  endtask

  // parameter file, each figure above once, and the delay levels 1 to K
  task automatic load_params(string path);
    int fd, n;
    string line, name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("channel_model: cannot open %s", path);
      $fatal(1);
    end
    loaded = '0;
    delay_loaded = '0;
    step_loaded = '0;
    while ($fgets(line, fd) > 0) begin
      if (line.len() > 0 && line[0] != "#" && line != "\n") begin
        n = $sscanf(line, "%s %g", name, value);
        if (n != 2) begin
          $display("channel_model: unread line in %s: %s", path, line);
          $fatal(1);
        end
        set_param(name, value);
      end
    end
    $fclose(fd);
    if (loaded != '1) begin
      $display("channel_model: %0d figures in %s, %0d expected", $countones(loaded), path, NPAR);
      $fatal(1);
    end
    levels = 0;
    for (int k = 0; k < KMAX; k++) if (delay_loaded[k] || step_loaded[k]) levels = k + 1;
    if (levels < 2 || delay_loaded != step_loaded || delay_loaded != KMAX'((1 << levels) - 1)) begin
      $display("channel_model: %s gives delay levels %b and steps %b, levels 1 to K (2 <= K <= %0d) expected",
               path, delay_loaded, step_loaded, KMAX);
      $fatal(1);
    end
    derive();
  endtask

  // model constants
  real slope0;         // ramp slope at its start, V/s
  real bow;            // relative current loss per volt of rise, 1/V
  real lag;            // ramp start lag after release, s
  real v_ref;          // trip reference above the ramp's start, offset removed, V
  real v_os;           // residual offset, V
  real droop_rate;     // A-B droop, V/s
  real delay_s [KMAX]; // decision delay at each step of the delay bench, by step, s
  real step_s [KMAX];  // those steps, rising, V
  real kick_v;         // trip level shift per other column tripped, V
  real boundary;       // an edge this close before a clock edge counts in the next count, s
  real recovery;       // s
  real residue;        // start residue after a full ramp, V
  real full_rise;      // rise of the ramp bench's full ramp, V
  real trip_slope;     // relative slope loss per tripped column
  real white_v;        // column and comparator, white, one sample, V rms
  real flicker_v;      // each flicker process, V rms
  real ramp_start_v;   // ramp, one ramp's start, V rms
  real ramp_win;       // ramp, one ramp's slope, relative rms
  real ramp_row;       // ramp, slope common to a row, relative rms
  real fl_corner [NFL];

  // ramp rise after its start lag: the source loses current as its output
  // rises, dv/du = slope0 * (1 - bow * v)
  function automatic real rise_at(real u);
    if (u <= 0.0) return 0.0;
    if (bow == 0.0) return slope0 * u;
    return (1.0 - $exp(-bow * slope0 * u)) / bow;
  endfunction

  function automatic real time_to(real v);
    if (bow == 0.0) return v / slope0;
    return -$ln(1.0 - bow * v) / (bow * slope0);
  endfunction

  // decision delay against the step (reset level less column level)
  function automatic real delay_at(real step);
    if (step <= step_s[0]) return delay_s[0];
    for (int k = 1; k < levels; k++)
      if (step <= step_s[k])
        return delay_s[k - 1] + (delay_s[k] - delay_s[k - 1]) *
               (step - step_s[k - 1]) / (step_s[k] - step_s[k - 1]);
    return delay_s[levels - 1];
  endfunction

  task automatic derive();
    real slope, x_d, span_v, cds_white, cds_flicker, flicker_weight, window_v, x_lo, x_hi, swap;
    int k;

    // ramp: the bench's slope is the mean over the span d .. d + 1.0 V of a ramp
    // on which 255 columns trip mid-span, so the trips' loss is put back first
    slope = slope_v_per_ms * 1.0e3 * (1.0 - trip_shift_lsb * LSB);
    bow = ((top_current_change_pct < 0.0) ? -1.0 : 1.0) * current_change_pct / 100.0;
    x_d = d_lsb * LSB;
    x_lo = x_d;
    x_hi = x_d + 1.0;
    if (bow == 0.0) slope0 = slope;
    else slope0 = slope * $ln((1.0 - bow * x_lo) / (1.0 - bow * x_hi)) / bow;
    lag = d_counts * T - time_to(x_d);
    residue = reset_residue_lsb * LSB;
    full_rise = ramp_top_v - vrst_held_v;
    trip_slope = -trip_shift_lsb * LSB / (255.0 * slope0 * trip_lead_counts * T);

    // comparator: delay levels sorted by step
    for (k = 0; k < levels; k++) begin
      step_s[k] = step_v_k[k];
      delay_s[k] = (delay_ns_k[k] - (delay_raw_ns - delay_ns)) * 1.0e-9;
    end
    for (int i = 1; i < levels; i++)
      for (int j = i; j > 0 && step_s[j - 1] > step_s[j]; j--) begin
        swap = step_s[j];
        step_s[j] = step_s[j - 1];
        step_s[j - 1] = swap;
        swap = delay_s[j];
        delay_s[j] = delay_s[j - 1];
        delay_s[j - 1] = swap;
      end
    for (k = 1; k < levels; k++)
      if (step_s[k] <= step_s[k - 1]) begin
        $display("channel_model: two delay levels at the step %g V", step_s[k]);
        $fatal(1);
      end
    recovery = recovery_ns * 1.0e-9;
    v_os = offset_mv * 1.0e-3;
    v_ref = rise_at(time_to(x_d) - delay_at(0.0)) - v_os;
    droop_rate = droop_lsb_93us * LSB / 93.0e-6;

    // The kick bench's ramp rises one LSB a clock, so its shift in counts is a
    // shift of the trip level in LSB.
    kick_v = kick_lsb_per_column * LSB;
    boundary = count_boundary_ns * 1.0e-9;

    // column and comparator noise: white and 1/f shares of one result at M = 1
    cds_white = (1.0 - flicker_share) * (input_uv * 1.0e-6) ** 2;
    cds_flicker = flicker_share * (input_uv * 1.0e-6) ** 2;
    white_v = $sqrt(cds_white / 2.0);
    flicker_weight = 0.0;
    for (k = 0; k < NFL; k++) begin
      fl_corner[k] = 10.0 * (10.0 ** (k / 2.0));
      flicker_weight += 2.0 * (1.0 - $exp(-2.0 * 3.141592653589793 * fl_corner[k] * dt_us * 1.0e-6));
    end
    flicker_v = $sqrt(cds_flicker / flicker_weight);

    // ramp generator: a slope error common to the row (below 1 kHz), one per
    // ramp (above it) and a start error per ramp, fitted to full scale and dark
    // (crossings at d and d + 1024 counts)
    span_v = 1024.0 * slope0 * T;
    ramp_row = $sqrt(max0((ramp_full_uv ** 2 - ramp_full_1k_uv ** 2) * 1.0e-12)) / span_v;
    window_v = $sqrt(((d_counts + 1024.0) ** 2 + d_counts ** 2)) * slope0 * T;
    ramp_win = ramp_full_1k_uv * 1.0e-6 / window_v;
    ramp_start_v = $sqrt(max0(((ramp_dark_uv * 1.0e-6) ** 2 -
                              2.0 * (d_counts * slope0 * T * ramp_win) ** 2) / 2.0));
  endtask

  function automatic real max0(real x);
    return (x > 0.0) ? x : 0.0;
  endfunction

  // seeded noise (xorshift64*, Box-Muller), one stream per column and one for the ramp
  bit noise_on;
  longint unsigned rng [N + 1];

  task automatic set_seed(int seed);
    for (int k = 0; k <= N; k++)
      rng[k] = 64'h9E3779B97F4A7C15 * (64'(seed) * 64'(N + 1) + 64'(k) + 64'd1);
  endtask

  function automatic real uniform(int k);
    longint unsigned x;
    x = rng[k];
    x ^= x >> 12;
    x ^= x << 25;
    x ^= x >> 27;
    rng[k] = x;
    x = x * 64'd2685821657736338717;
    return (real'(x >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(int k);
    real u1, u2;
    u1 = uniform(k);
    u2 = uniform(k);
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  // column lines, set by the bench's pixels
  real col_reset [N], col_signal [N];

  task automatic set_column(int c, real v_reset, real v_signal);
    col_reset[c] = v_reset;
    col_signal[c] = v_signal;
  endtask

  // a column's own offset, on top of the residual offset of every column
  real col_offset [N];

  task automatic set_offset(int c, real v);
    col_offset[c] = v;
  endtask

  // analog state
  real now;                      // time of the last rising clock edge, s
  real t_open, t_close;          // last window's opening and closing edges
  real t_az;                     // az2 release
  real col_az [N];               // column level held at the auto-zero
  real flicker [N][NFL];         // flicker processes and the time of their last value
  real flicker_t [N];
  real flicker_az [N];
  real edge_at [N];              // output edge after the window opened, s
  real decision [N];             // the edge as the counter takes it, s
  real first_decision [N][2];    // first reset and first signal window, counts
  bit  above [N];                // tripped from the window's start
  real row_slope, last_rise;
  bit  after_tx, signal_seen, win_q, ramp_rst_q, az2_q;
  int  window, clocks;

  // A crossing beyond its window is asked for at a time later than the next
  // auto-zero, so the processes never step back: an earlier time reads them
  // as they are.
  function automatic real flicker_at(int c, real t);
    real rho, sum;
    sum = 0.0;
    for (int k = 0; k < NFL; k++) begin
      if (t > flicker_t[c] && noise_on) begin
        rho = $exp(-2.0 * 3.141592653589793 * fl_corner[k] * (t - flicker_t[c]));
        flicker[c][k] = flicker[c][k] * rho + flicker_v * $sqrt(1.0 - rho * rho) * gauss(c);
      end
      sum += flicker[c][k];
    end
    if (t > flicker_t[c]) flicker_t[c] = t;
    return sum;
  endfunction

  // one window: the crossing of every column on the shared ramp
  task automatic open_window();
    real theta [N], reach [N], output_at [N], step [N], lost, start_v, gain, x;
    int tripped;

    gain = 1.0 + row_slope;
    start_v = residue * last_rise / full_rise;
    if (noise_on) begin
      gain += ramp_win * gauss(N);
      start_v += ramp_start_v * gauss(N);
    end

    // threshold of each column: trip reference, the column's step since the
    // auto-zero, droop and its own noise
    for (int c = 0; c < N; c++) begin
      step[c] = col_az[c] - (after_tx ? col_signal[c] : col_reset[c]);
      theta[c] = v_ref + v_os + col_offset[c] + step[c] + droop_rate * (t_open - t_az);
      if (noise_on) begin
        theta[c] += white_v * gauss(c);
        theta[c] += flicker_at(c, t_open + lag + time_to(max0(theta[c]))) - flicker_az[c];
      end
      above[c] = (theta[c] - start_v <= 0.0);
      reach[c] = lag + time_to(max0(theta[c] - start_v) / gain);
      output_at[c] = reach[c] + delay_at(step[c]);
    end

    // kick of the columns that have tripped, on every column line
    if (kick_v != 0.0) begin
      for (int c = 0; c < N; c++) begin
        tripped = 0;
        for (int j = 0; j < N; j++)
          if (j != c && output_at[j] < reach[c]) tripped++;
        theta[c] += kick_v * tripped;
      end
      for (int c = 0; c < N; c++) begin
        reach[c] = lag + time_to(max0(theta[c] - start_v) / gain);
        output_at[c] = reach[c] + delay_at(step[c]);
      end
    end

    // every column that has tripped costs the ramp a little slope from then on
    for (int c = 0; c < N; c++) begin
      lost = 0.0;
      for (int j = 0; j < N; j++)
        if (j != c && output_at[j] < reach[c])
          lost += trip_slope * slope0 * (reach[c] - output_at[j]);
      x = rise_at(reach[c] - lag) * gain;
      edge_at[c] = output_at[c] + lost / (gain * slope0 * (1.0 - bow * x));
      decision[c] = edge_at[c] + boundary;
    end
  endtask

  // The comparator levels are applied at the falling clock edge of the clock
  // interval in which each edge falls, moved on by the count's boundary, so the
  // counter samples them at the rising edge at which it samples the real edge.
  always @(posedge clk) now = now + T;

  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp <= '1;
      win_q = 0;
      ramp_rst_q = 1;
      az2_q = 1;
      window = 0;
      after_tx = 0;
      signal_seen = 0;
    end else begin
      // row start
      if (clr) begin
        after_tx = 0;
        signal_seen = 0;
        window = 0;
        row_slope = noise_on ? ramp_row * gauss(N) : 0.0;
        last_rise = 0.0;
      end
      if (pix_tx) after_tx = 1;

      // auto-zero: out held high, column level and noise held at the release
      if (az2) cmp <= '1;
      if (az2_q && !az2) begin
        t_az = now;
        for (int c = 0; c < N; c++) begin
          col_az[c] = col_reset[c];
          flicker_az[c] = noise_on ? flicker_at(c, now) : 0.0;
        end
      end

      if (win && !win_q) begin
        t_open = now;
        clocks = 0;
        open_window();
        for (int c = 0; c < N; c++) begin
          if (window == 0) first_decision[c][0] = edge_at[c] / T;
          if (after_tx && !signal_seen) first_decision[c][1] = edge_at[c] / T;
        end
        if (after_tx) signal_seen = 1;
        window++;
      end

      // decisions within the window
      if (win) begin
        for (int c = 0; c < N; c++)
          if (above[c] || decision[c] <= (clocks + 1) * T) cmp[c] <= 1'b1;
        clocks++;
      end

      // ramp reset: out falls once the comparator has recovered
      if (!win && win_q) begin
        t_close = now;
        last_rise = rise_at(clocks * T - lag);
      end
      if (!win && !az2 && ramp_rst && !ramp_rst_q) t_close = now;
      // at rest the comparator reads the column against its trip level: high
      // once a column has risen above its reset level by more than that
      if (!win && !az2 && ramp_rst && now - t_close + T / 2.0 >= recovery)
        for (int c = 0; c < N; c++)
          cmp[c] <= after_tx && (col_signal[c] - col_az[c] > v_ref + v_os + col_offset[c]);

      win_q = win;
      ramp_rst_q = ramp_rst;
      az2_q = az2;
    end
  end
endmodule
