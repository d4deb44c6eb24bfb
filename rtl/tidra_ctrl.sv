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

  output logic [4:0] coarse,
  output logic [6:0] therm,
  output logic [3:0] bin,
  output logic [3:0] dac,
  output logic       div_rst,
  output logic       locked,
  output logic       cal_fail,
  output logic       cal_low,
  output logic       cal_done,
  output logic       range_fail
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

  // The presets hold for two cycles after the divider is released, because the
  // TDC word of the first cycle is taken before the first divider edge.
  logic [1:0] hold;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      hold <= '0;
    else if (!started)
      hold <= hold + 2'd1;

  assign started = hold == 2'd2;

  assign div_rst = !rst_sync_n;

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

  // LOOP FILTER
  logic tracking;
  logic [6:0] fine;

  pi_filter u_filter (
    .clk           (clk),
    .rst_n         (rst_sync_n),
    .load          (!started),
    .enable        (reg_loop_en),
    .track_start   (reg_track),
    .error         (error),
    .preset_coarse (reg_coarse),
    .preset_fine   (reg_fine),
    .coarse        (coarse),
    .fine          (fine),
    .therm         (therm),
    .bin           (bin),
    .tracking      (tracking)
  );

  // LOCK DETECTOR
  lock_detect u_lock (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .enable   (started && reg_loop_en),
    .tracking (tracking),
    .error    (error),
    .locked   (locked)
  );

  // AMPLITUDE CALIBRATION
  logic [3:0] cal_code;
  logic [2:0] cal_state;

  amp_cal u_cal (
    .clk      (clk),
    .rst_n    (rst_sync_n),
    .enable   (reg_run_cal && !reg_mode),
    .cmp      (cmp),
    .code     (cal_code),
    .state    (cal_state),
    .cal_fail (cal_fail),
    .cal_low  (cal_low)
  );

  assign cal_done = cal_state == 3'd4;

  assign dac = reg_mode ? 4'd15 : reg_run_cal ? cal_code : reg_bias;

  // Band search drives this flag once it exists.
  assign range_fail = 1'b0;

endmodule
