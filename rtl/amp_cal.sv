// Amplitude calibration that ramps the bias code until the peak comparator trips.
`timescale 1ns/1ps

module amp_cal #(
  parameter int START_WAIT = 16,       // oscillator start-up at full bias, 107 ns
  parameter int WAIT = 32,             // five times the 18 ns base filter and 24 ns detector fall, 208 ns
  parameter int STEP = 32              // cycles per code step, settled to 0.5 % of a step when read
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,          // mode written, the DCO starts again at full scale
  input  logic       cmp,
  output logic [3:0] code,
  output logic [2:0] state,
  output logic       cal_fail,
  output logic       cal_low
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    START  = 3'd1,
    SETTLE = 3'd2,
    RAMP   = 3'd3,
    DONE   = 3'd4
  } cal_state_t;

  localparam int WAITS = START_WAIT > WAIT ? START_WAIT : WAIT;
  localparam int CW = $clog2(WAITS > STEP ? WAITS : STEP) + 1;

  cal_state_t       current;
  logic [CW-1:0]    count;
  logic [1:0]       cmp_sync;
  logic             tripped;

  // COMPARATOR SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cmp_sync <= '0;
    else
      cmp_sync <= {cmp_sync[0], cmp};

  assign tripped = cmp_sync[1];

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current  <= START;
      count    <= '0;
      code     <= 4'd15;
      cal_fail <= 1'b0;
      cal_low  <= 1'b0;
    end else if (restart) begin
      current  <= START;
      count    <= '0;
      code     <= 4'd15;
      cal_fail <= 1'b0;
      cal_low  <= 1'b0;
    end else if (!enable) begin
      current  <= IDLE;
      code     <= 4'd15;
    end else begin
      count <= count + 1'b1;
      case (current)
        // Enabled again from idle, the oscillator is already running at code
        // 15, so the start-up wait is skipped.
        IDLE: begin
          current  <= SETTLE;
          count    <= '0;
          code     <= 4'd0;
          cal_fail <= 1'b0;
          cal_low  <= 1'b0;
        end
        START:
          if (count == CW'(START_WAIT - 1)) begin
            current <= SETTLE;
            count   <= '0;
            code    <= 4'd0;
          end
        SETTLE:
          if (count == CW'(WAIT - 1)) begin
            count <= '0;
            if (tripped) begin
              current <= DONE;
              cal_low <= 1'b1;
            end else begin
              current <= RAMP;
              code    <= 4'd1;
            end
          end
        RAMP:
          if (count == CW'(STEP - 1)) begin
            count <= '0;
            if (tripped) begin
              current <= DONE;
            end else if (code == 4'd15) begin
              current  <= DONE;
              cal_fail <= 1'b1;
            end else begin
              code <= code + 4'd1;
            end
          end
        default:
          count <= count;
      endcase
    end
  end

  assign state = current;

endmodule
