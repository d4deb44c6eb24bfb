// Proportional-integral loop filter with two gears, sigma-delta fine output and coarse hand-over.
`timescale 1ns/1ps

// The bit-true copy in tidra/model.py follows this file: the gain tables, FRAC,
// the integrator clamp, the gear rule, the hand-over and its refinement, the
// sigma-delta and the thermometer decode. The fine code at the bank moves on
// the REF edge after the one whose TDC word produced it.

module pi_filter #(
  parameter int FRAC = 10,             // integrator fraction bits
  parameter int EDGE = 8,              // hand-over zone at either end of the fine range
  parameter int LANDING_MIN = 16,      // least landing distance from the far end
  parameter int STEP_START = 84,       // band step in fine LSB before any hand-over
  parameter int STEP_MIN = 64,
  parameter int STEP_MAX = 104,
  parameter int ACQ_FLIPS = 16,        // sign changes at |e| = 1 before tracking
  parameter int REFINE_DELAY = 128     // tracking cycles before the band step is read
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
  output logic              tracking,
  output logic [6:0]        band_step,
  output logic              handover
);

  localparam int W = 10 + FRAC;
  localparam int ONE = 1 << FRAC;
  localparam int FW = $clog2(ACQ_FLIPS);
  localparam int RW = $clog2(REFINE_DELAY);
  localparam logic signed [W-1:0] INTEG_MAX = W'((128 << FRAC) - 1);

  // GAIN TABLES
  // Weights in 2^-FRAC fine LSB for |e| from 1 to 5. The inner code moves the
  // fine code by 13/128 LSB and the integrator by 1/1024 LSB, because the sign
  // arbiter acts as a bang-bang detector in lock. The outer codes take up a
  // frequency error left after a phase or frequency step within a few hundred
  // cycles. Their integral weight stops at 3/8 LSB, because codes 4 and 5 come
  // from phase steps, and a heavier weight there leaves the integrator up to
  // 1 LSB off, which the inner code then takes hundreds of cycles to remove.
  function automatic int track_prop(input logic [2:0] m);
    case (m)
      3'd1:    return 13 * ONE / 128;
      3'd2:    return 8 * ONE;
      3'd3:    return 16 * ONE;
      3'd4:    return 24 * ONE;
      3'd5:    return 32 * ONE;
      default: return 0;
    endcase
  endfunction

  function automatic int track_integ(input logic [2:0] m);
    case (m)
      3'd1:    return ONE / 1024;
      3'd2:    return 2 * ONE / 8;
      3'd3:    return 3 * ONE / 8;
      3'd4:    return 3 * ONE / 8;
      3'd5:    return 3 * ONE / 8;
      default: return 0;
    endcase
  endfunction

  // The acquisition gear is linear in |e| for the outer codes, 8 LSB and 1/8
  // LSB a code. Its inner code is lighter, so that the integrator has settled
  // within a fraction of an LSB when the gear changes.
  function automatic int acq_prop(input logic [2:0] m);
    case (m)
      3'd1:    return 2 * ONE;
      3'd2:    return 16 * ONE;
      3'd3:    return 24 * ONE;
      3'd4:    return 32 * ONE;
      3'd5:    return 40 * ONE;
      default: return 0;
    endcase
  endfunction

  function automatic int acq_integ(input logic [2:0] m);
    case (m)
      3'd1:    return ONE / 32;
      3'd2:    return 2 * ONE / 8;
      3'd3:    return 3 * ONE / 8;
      3'd4:    return 4 * ONE / 8;
      3'd5:    return 5 * ONE / 8;
      default: return 0;
    endcase
  endfunction

  logic signed [W-1:0] integ;
  logic [FRAC-1:0]     sd_acc;
  logic [4:0]          coarse_q;
  logic [6:0]          fine_q;
  logic [FW-1:0]       settle_count;

  // ERROR WEIGHTS
  logic [2:0]          magnitude;
  logic                negative;
  logic signed [W-1:0] prop_weight, integ_weight, ki_term, prop_term;

  assign negative  = error < 0;
  assign magnitude = negative ? 3'(-error) : 3'(error);

  assign prop_weight  = W'(tracking ? track_prop(magnitude) : acq_prop(magnitude));
  assign integ_weight = W'(tracking ? track_integ(magnitude) : acq_integ(magnitude));

  assign ki_term   = negative ? -integ_weight : integ_weight;
  assign prop_term = negative ? -prop_weight : prop_weight;

  // GEAR
  // The acquisition gear hands over to tracking after ACQ_FLIPS sign changes
  // among errors of one code. A run of one-code errors of a single sign is not
  // counted, because the large proportional step then still holds a
  // frequency error that the integrator has not taken up.
  logic small_error, flipped, last_negative, settled;
  assign small_error = magnitude == 3'd1;
  assign flipped = negative != last_negative;
  assign settled = enable && !tracking && small_error && flipped && settle_count == FW'(ACQ_FLIPS - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tracking      <= 1'b0;
      settle_count  <= '0;
      last_negative <= 1'b0;
    end else if (load) begin
      tracking      <= track_start;
      settle_count  <= '0;
      last_negative <= 1'b0;
    end else if (enable) begin
      last_negative <= negative;
      if (handover) begin
        tracking     <= 1'b0;
        settle_count <= '0;
      end else if (!tracking) begin
        if (!small_error)
          settle_count <= '0;
        else if (settled)
          tracking <= 1'b1;
        else if (flipped)
          settle_count <= settle_count + 1'b1;
      end
    end
  end

  // INTEGRATOR AND HAND-OVER
  logic signed [W-1:0] integ_sum, integ_next, shift;
  logic signed [W-FRAC-1:0] sum_int, step_value;
  logic [4:0] coarse_next;

  // Every operand is signed, because one unsigned operand would turn the
  // arithmetic shifts below into logical ones.
  assign step_value = signed'((W-FRAC)'(band_step));
  assign integ_sum = integ + ki_term;
  assign sum_int = (W-FRAC)'(integ_sum >>> FRAC);
  assign shift = W'(step_value) <<< FRAC;

  // The landing limits keep the hand-over inside the band overlap, where the
  // neighbouring band also holds the target.
  logic room_up, room_down;
  assign room_up   = sum_int - step_value >= (W-FRAC)'(LANDING_MIN);
  assign room_down = sum_int + step_value <= (W-FRAC)'(127 - LANDING_MIN);

  always_comb begin
    coarse_next = coarse_q;
    integ_next  = integ_sum;
    handover    = 1'b0;
    if (tracking && sum_int > (W-FRAC)'(127 - EDGE) && coarse_q != 5'd31 && room_up) begin
      coarse_next = coarse_q + 5'd1;
      integ_next  = integ_sum - shift;
      handover    = 1'b1;
    end else if (tracking && sum_int < (W-FRAC)'(EDGE) && coarse_q != 5'd0 && room_down) begin
      coarse_next = coarse_q - 5'd1;
      integ_next  = integ_sum + shift;
      handover    = 1'b1;
    end else if (integ_sum < 0) begin
      integ_next = '0;
    end else if (integ_sum > INTEG_MAX) begin
      integ_next = INTEG_MAX;
    end
  end

  // BAND STEP REFINEMENT
  // After a hand-over the loop settles again in the acquisition gear and then
  // tracks for REFINE_DELAY cycles. The distance the integrator has moved from
  // its landing point is then the error of the band step, with the sign of the
  // hand-over's direction.
  logic                     refine_pending, refine_up;
  logic [RW-1:0]            refine_count;
  logic signed [W-FRAC-1:0] landing, moved, refined;

  assign moved   = (W-FRAC)'(integ >>> FRAC) - landing;
  assign refined = refine_up ? step_value - moved : step_value + moved;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_step      <= 7'(STEP_START);
      refine_pending <= 1'b0;
      refine_up      <= 1'b0;
      refine_count   <= '0;
      landing        <= '0;
    end else if (load) begin
      refine_pending <= 1'b0;
    end else if (enable && handover) begin
      refine_pending <= 1'b1;
      refine_up      <= coarse_next > coarse_q;
      refine_count   <= '0;
      landing        <= (W-FRAC)'(integ_next >>> FRAC);
    end else if (enable && tracking && refine_pending) begin
      refine_count <= refine_count + 1'b1;
      if (refine_count == RW'(REFINE_DELAY - 1)) begin
        refine_pending <= 1'b0;
        if (refined < (W-FRAC)'(STEP_MIN))
          band_step <= 7'(STEP_MIN);
        else if (refined > (W-FRAC)'(STEP_MAX))
          band_step <= 7'(STEP_MAX);
        else
          band_step <= refined[6:0];
      end
    end
  end

  // SIGMA-DELTA AND PROPORTIONAL PATH
  // The proportional term joins the integrator before the modulator, so its
  // fraction is carried by the same first-order accumulator.
  logic signed [W-1:0] code_value, code_sum, carry;
  logic [FRAC:0]       sd_sum;

  assign code_value = integ_next + prop_term;
  assign sd_sum     = {1'b0, sd_acc} + {1'b0, code_value[FRAC-1:0]};
  assign carry      = signed'(W'(sd_sum[FRAC]));
  assign code_sum   = (code_value >>> FRAC) + carry;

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
