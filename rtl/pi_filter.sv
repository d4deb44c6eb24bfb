// Proportional-integral loop filter with gear shift, sigma-delta dither and coarse hand-over.
`timescale 1ns/1ps

module pi_filter #(
  parameter int FRAC = 6,              // integrator fraction bits
  parameter int HANDOVER = 98,         // fine LSB per coarse step
  parameter int EDGE = 8,              // hand-over zone width at either end
  parameter int ACQ_LOCK = 8           // cycles of |e| <= 1 before tracking
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,          // take the presets
  input  logic              enable,
  input  logic              track_start,
  input  logic signed [3:0] error,
  input  logic [4:0]        preset_coarse,
  input  logic [6:0]        preset_fine,
  output logic [4:0]        coarse,
  output logic [6:0]        fine,
  output logic [6:0]        therm,
  output logic [3:0]        bin,
  output logic              tracking
);

  localparam int W = 8 + FRAC + 2;
  localparam logic signed [W-1:0] INTEG_MAX = W'((128 << FRAC) - 1);
  localparam logic signed [W-1:0] SHIFT = W'(HANDOVER << FRAC);

  logic signed [W-1:0] integ;
  logic [FRAC-1:0]     sd_acc;
  logic [4:0]          coarse_q;
  logic [6:0]          fine_q;
  logic [2:0]          settle_count;

  // GEAR
  logic small_error;
  assign small_error = (error == 4'sd1) || (error == -4'sd1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tracking     <= 1'b0;
      settle_count <= '0;
    end else if (load) begin
      tracking     <= track_start;
      settle_count <= '0;
    end else if (enable && !tracking) begin
      if (!small_error)
        settle_count <= '0;
      else if (settle_count == 3'(ACQ_LOCK - 1))
        tracking <= 1'b1;
      else
        settle_count <= settle_count + 3'd1;
    end
  end

  // INTEGRATOR AND HAND-OVER
  logic signed [W-1:0] ki_term, integ_sum, integ_next;
  logic signed [W-FRAC-1:0] sum_int;
  logic [4:0] coarse_next;

  assign ki_term = tracking ? W'(error) : W'(error) <<< (FRAC - 3);
  assign integ_sum = integ + ki_term;
  assign sum_int = (W-FRAC)'(integ_sum >>> FRAC);

  always_comb begin
    coarse_next = coarse_q;
    integ_next  = integ_sum;
    if (tracking && sum_int > (W-FRAC)'(127 - EDGE) && coarse_q != 5'd31) begin
      coarse_next = coarse_q + 5'd1;
      integ_next  = integ_sum - SHIFT;
    end else if (tracking && sum_int < (W-FRAC)'(EDGE) && coarse_q != 5'd0) begin
      coarse_next = coarse_q - 5'd1;
      integ_next  = integ_sum + SHIFT;
    end else if (integ_sum < 0) begin
      integ_next = '0;
    end else if (integ_sum > INTEG_MAX) begin
      integ_next = INTEG_MAX;
    end
  end

  // DITHER AND PROPORTIONAL PATH
  logic [FRAC:0]       sd_sum;
  logic signed [W-1:0] prop_term, code_sum;

  assign sd_sum    = {1'b0, sd_acc} + {1'b0, integ_next[FRAC-1:0]};
  assign prop_term = tracking ? W'(error) <<< 1 : W'(error) <<< 3;
  assign code_sum  = (integ_next >>> FRAC) + W'(sd_sum[FRAC]) + prop_term;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ    <= '0;
      sd_acc   <= '0;
      coarse_q <= '0;
      fine_q   <= '0;
    end else if (load) begin
      integ    <= W'(preset_fine) <<< FRAC;
      sd_acc   <= '0;
      coarse_q <= preset_coarse;
      fine_q   <= preset_fine;
    end else if (enable) begin
      integ    <= integ_next;
      sd_acc   <= sd_sum[FRAC-1:0];
      coarse_q <= coarse_next;
      if (code_sum < 0)
        fine_q <= '0;
      else if (code_sum > 127)
        fine_q <= 7'd127;
      else
        fine_q <= code_sum[6:0];
    end
  end

  // BANK DECODE
  assign coarse = load ? preset_coarse : coarse_q;
  assign fine   = load ? preset_fine : fine_q;
  assign bin    = fine[3:0];

  assign therm  = 7'h7f >> (3'd7 - fine[6:4]);

endmodule
