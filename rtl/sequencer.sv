// Start-up sequencer from the first clock after reset to the locked loop.
`timescale 1ns/1ps

module sequencer #(
  parameter int START_WAIT = 64,       // rails to a running DCO at full bias, 0.42 us
  parameter int RELEASE_HOLD = 2,      // cycles the codes stay loaded after the divider release
  parameter int LOCK_TIMEOUT = 4096    // cycles in the loop without lock before the bands are searched again
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       fallback,
  input  logic       restart,          // reg_auto or reg_mode written
  input  logic       search_done,
  input  logic       cal_done,
  input  logic       lost,
  input  logic       locked,
  input  logic       reference_back,   // the watchdog saw the reference stop and return
  output logic [2:0] step,
  output logic       start_coarse,
  output logic       start_fine,
  output logic       cal_enable,
  output logic       divider_run,
  output logic       loop_run
);

  typedef enum logic [2:0] {
    START   = 3'd0,
    COARSE  = 3'd1,
    CAL     = 3'd2,
    FINE    = 3'd3,
    RELEASE = 3'd4,
    LOOP    = 3'd5,
    OFF     = 3'd7
  } sequence_step_t;

  localparam int CW = $clog2((START_WAIT > RELEASE_HOLD ? START_WAIT : RELEASE_HOLD) + 1);
  localparam int TW = $clog2(LOCK_TIMEOUT + 1);

  sequence_step_t current;
  logic [CW-1:0]  count;
  logic           calibrated;
  logic           requested;
  logic [TW-1:0]  unlocked;
  logic           research, timed_out, resume;

  // A loss of lock, a loop that does not lock in time, or a reference that
  // stopped while the divider ran searches the bands again with the bias code
  // kept. The divider is in reset all through START, so the watchdog cannot
  // fire there.
  assign timed_out = unlocked == TW'(LOCK_TIMEOUT - 1);
  assign research  = current == LOOP && (lost || timed_out || reference_back);
  assign resume    = research || (reference_back && current != START && current != LOOP && current != OFF);

  // STEPS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current    <= START;
      count      <= '0;
      calibrated <= 1'b0;
      requested  <= 1'b0;
    end else if (!enable) begin
      current    <= OFF;
      calibrated <= 1'b0;
      requested  <= 1'b0;
    end else if (restart) begin
      current    <= START;
      count      <= '0;
      calibrated <= 1'b0;
      requested  <= 1'b0;
    end else if (resume) begin
      current   <= COARSE;
      requested <= 1'b1;
    end else begin
      count     <= count + 1'b1;
      requested <= 1'b0;
      case (current)
        START:
          if (count == CW'(START_WAIT - 1)) begin
            current   <= COARSE;
            requested <= 1'b1;
          end

        COARSE:
          if (search_done) begin
            requested <= fallback || calibrated;
            if (fallback || calibrated)
              current <= FINE;
            else
              current <= CAL;
          end

        CAL:
          if (cal_done) begin
            current    <= FINE;
            calibrated <= 1'b1;
            requested  <= 1'b1;
          end

        FINE:
          if (search_done) begin
            current <= RELEASE;
            count   <= '0;
          end

        RELEASE:
          if (count == CW'(RELEASE_HOLD - 1))
            current <= LOOP;

        // LOOP is left only through the branch above.
        LOOP: ;

        default:
          current <= OFF;
      endcase
    end
  end

  // LOCK TIME-OUT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      unlocked <= '0;
    else if (current != LOOP || locked)
      unlocked <= '0;
    else
      unlocked <= unlocked + 1'b1;

  // DIVIDER RELEASE
  // The release leaves from a flop of its own, because a decode of the step
  // can glitch while several of its bits change.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      divider_run <= 1'b0;
    else
      divider_run <= enable && !restart && !resume
                     && ((current == FINE && search_done) || current == RELEASE || current == LOOP);

  // OUTPUTS
  assign step         = current;
  assign start_coarse = requested && current == COARSE;
  assign start_fine   = requested && current == FINE;
  assign cal_enable   = current == CAL || calibrated;
  assign loop_run     = current == LOOP;

endmodule
