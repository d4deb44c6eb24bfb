// Tidra PLL controller in the reference clock domain.
`timescale 1ns/1ps

// The loop latency is one reference cycle. The phase error of REF edge k is
// captured on the falling edge that follows and moves the fine code at the
// bank on REF edge k + 1.

module tidra_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [8:0] tdc_q,
  input  logic       cmp,

  input  logic       reg_mode,         // 0 calibrated, 1 fallback
  input  logic       reg_run_cal,
  input  logic       reg_loop_en,
  input  logic       reg_track,
  input  logic [4:0] reg_coarse,
  input  logic [6:0] reg_fine,
  input  logic [3:0] reg_bias,
  input  logic       reg_auto,         // 1 runs the start-up sequencer
  input  logic       div_clk,          // divided DCO, for the reference watchdog

  output logic [4:0] coarse,
  output logic [6:0] therm,
  output logic [3:0] bin,
  output logic [3:0] dac,
  output logic       div_rst,
  output logic       locked,
  output logic       cal_fail,
  output logic       cal_low,
  output logic       cal_done,
  output logic       range_fail,
  output logic       dachold,
  output logic       search,
  output logic       ref_lost
);

  // RESET SYNCHRONISER
  logic [1:0] rst_pipe;
  logic       rst_sync_n;
  logic       started;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rst_pipe <= '0;
    else
      rst_pipe <= {rst_pipe[0], 1'b1};

  assign rst_sync_n = rst_pipe[1];

  // REGISTER WRITES
  // The register port is written on the reference clock, as the presets are.
  // These flops have no reset, so that they hold the register values when reset
  // ends and a write is only ever a change made while the logic runs.
  logic auto_last, mode_last, written;

  always_ff @(posedge clk) begin
    auto_last <= reg_auto;
    mode_last <= reg_mode;
  end

  assign written = rst_sync_n && (reg_auto != auto_last || reg_mode != mode_last);

  // The presets hold for two cycles after the divider is released, because the
  // TDC word of the first cycle is taken before the first divider edge. A write
  // loads them again.
  logic [1:0] hold;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      hold <= '0;
    else if (written)
      hold <= '0;
    else if (!started)
      hold <= hold + 2'd1;

  assign started = hold == 2'd2;

  // START-UP WAIT
  // Fixed bias codes count as settled after the oscillator start-up wait.
  localparam int START_WAIT = 16;
  localparam int CW = $clog2(START_WAIT + 1);
  logic [CW-1:0] start_count;
  logic          start_done;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      start_count <= '0;
    else if (written)
      start_count <= '0;
    else if (!start_done)
      start_count <= start_count + 1'b1;

  assign start_done = start_count == CW'(START_WAIT);

  // TDC CAPTURE
  logic [8:0]        tdc_word;
  logic signed [3:0] error;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      tdc_word <= '0;
    else
      tdc_word <= tdc_q;

  assign error = tdc_word[0]
    ? 4'sd1 + tdc_word[1] + tdc_word[2] + tdc_word[3] + tdc_word[4]
    : -(4'sd1 + tdc_word[5] + tdc_word[6] + tdc_word[7] + tdc_word[8]);

  // SEQUENCER
  logic       tracking;
  logic [2:0] seq_step;
  logic       start_coarse, start_fine, seq_cal, divider_run, loop_run;
  logic       search_done, lost, lock_flag, reference_back;

  sequencer u_seq (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .enable         (reg_auto),
    .fallback       (reg_mode),
    .restart        (written),
    .search_done    (search_done),
    .cal_done       (cal_done),
    .lost           (lost),
    .locked         (lock_flag),
    .reference_back (reference_back),
    .step           (seq_step),
    .start_coarse   (start_coarse),
    .start_fine     (start_fine),
    .cal_enable     (seq_cal),
    .divider_run    (divider_run),
    .loop_run       (loop_run)
  );

  // BAND SEARCH
  logic [6:0] band_step;
  logic [4:0] search_coarse;
  logic [6:0] search_fine;
  logic       search_div_rst, search_range_fail;

  band_search u_search (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .abort        (written || !reg_auto || reference_back),
    .start_coarse (start_coarse),
    .start_fine   (start_fine),
    .slow         (tdc_word[0]),
    .band_step    (band_step),
    .coarse       (search_coarse),
    .fine         (search_fine),
    .div_rst      (search_div_rst),
    .searching    (search),
    .done         (search_done),
    .range_fail   (search_range_fail)
  );

  assign range_fail = reg_auto && search_range_fail;

  // During search the divider leaves reset on the falling reference edge, half
  // a period after the rising edge that the count is read against. Its first
  // edge comes 14 to 16 DCO cycles later, so only the circuit delay is left for
  // the START replica. The late flop holds the reset while SEARCH changes.
  logic search_rst_late;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      search_rst_late <= 1'b1;
    else
      search_rst_late <= search_div_rst;

  // Only one of the flops changes on any edge, so the gate cannot glitch.
  assign div_rst = reg_auto ? (search ? search_rst_late : search_div_rst) && !divider_run : !rst_sync_n;

  // LOOP FILTER
  logic       handover;
  logic [6:0] fine;

  pi_filter u_filter (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .load          (reg_auto ? !loop_run : !started),
    .enable        (reg_auto || reg_loop_en),
    .track_start   (reg_track && !reg_auto),
    .error         (error),
    .preset_coarse (reg_auto ? search_coarse : reg_coarse),
    .preset_fine   (reg_auto ? search_fine : reg_fine),
    .coarse        (coarse),
    .fine          (fine),
    .therm         (therm),
    .bin           (bin),
    .tracking      (tracking),
    .band_step     (band_step),
    .handover      (handover)
  );

  // LOCK DETECTOR
  lock_detect u_lock (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .enable   ((reg_auto ? loop_run : started && reg_loop_en) && !written),
    .clear    (reference_back),
    .tracking (tracking),
    .handover (handover),
    .error    (error),
    .locked   (lock_flag),
    .lost     (lost)
  );

  // REFERENCE WATCHDOG
  // A stopped reference freezes every flop above, so the watchdog's own flag
  // drops the lock flag on the way out.
  ref_watchdog u_watchdog (
    .ref_clk  (clk),
    .rst_n    (rst_sync_n),
    .div_clk  (div_clk),
    .div_rst  (div_rst),
    .ref_lost (ref_lost),
    .returned (reference_back)
  );

  assign locked = lock_flag && !ref_lost;

  // AMPLITUDE CALIBRATION
  logic [3:0] cal_code;
  logic [2:0] cal_state;

  amp_cal u_cal (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .enable   (reg_auto ? seq_cal && !reg_mode : reg_run_cal && !reg_mode),
    .restart  (written),
    .cmp      (cmp),
    .code     (cal_code),
    .state    (cal_state),
    .cal_fail (cal_fail),
    .cal_low  (cal_low)
  );

  assign cal_done = cal_state == 3'd4;

  always_comb
    if (reg_mode)
      dac = 4'd15;
    else if (reg_auto || reg_run_cal)
      dac = cal_code;
    else
      dac = reg_bias;

  // BIAS FILTER HOLD
  // The narrow filter is chosen once the code is frozen: after calibration, or
  // after the start-up wait when the code is fixed from reset. The flag is
  // registered, because cal_done decodes three changing state bits.
  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      dachold <= 1'b0;
    else
      dachold <= !written && (cal_done || ((reg_mode || (!reg_auto && !reg_run_cal)) && start_done));

endmodule
