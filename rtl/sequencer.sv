// Start-up sequencer from the first clock after reset to the locked loop.
`timescale 1ns/1ps

module sequencer #(
  parameter int START_WAIT = 64,       // rails to a running DCO at full bias, 0.42 us
  parameter int RELEASE_HOLD = 2,      // cycles the codes stay loaded after the divider release
  parameter int ACQ_TIMEOUT = 2048     // cycles in the acquisition gear before the bands are searched again
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       fallback,
  input  logic       search_done,
  input  logic       cal_done,
  input  logic       lost,
  input  logic       tracking,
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

  sequence_step_t current;
  logic [6:0]     count;
  logic           calibrated;
  logic           requested;
  logic [10:0]    acquiring;
  logic           research;

  assign research = lost || acquiring == 11'(ACQ_TIMEOUT - 1);

  // STEPS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current    <= START;
      count      <= '0;
      calibrated <= 1'b0;
      requested  <= 1'b0;
    end else if (!enable) begin
      current    <= OFF;
    end else begin
      count     <= count + 7'd1;
      requested <= 1'b0;
      case (current)
        START:
          if (count == 7'(START_WAIT - 1)) begin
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
          if (count == 7'(RELEASE_HOLD - 1))
            current <= LOOP;

        // A loss of lock in tracking, or an acquisition that never settles,
        // searches the bands again with the bias code kept.
        LOOP:
          if (research) begin
            current   <= COARSE;
            requested <= 1'b1;
          end

        default:
          current <= OFF;
      endcase
    end
  end

  // ACQUISITION TIME-OUT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      acquiring <= '0;
    else if (current != LOOP || tracking)
      acquiring <= '0;
    else
      acquiring <= acquiring + 11'd1;

  // DIVIDER RELEASE
  // The release leaves from a flop of its own, because a decode of the step
  // can glitch while several of its bits change.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      divider_run <= 1'b0;
    else
      divider_run <= enable && ((current == FINE && search_done) || current == RELEASE
                                || (current == LOOP && !research));

  // OUTPUTS
  assign step         = current;
  assign start_coarse = requested && current == COARSE;
  assign start_fine   = requested && current == FINE;
  assign cal_enable   = current == CAL || calibrated;
  assign loop_run     = current == LOOP;

endmodule
