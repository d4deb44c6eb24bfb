// Lock flag from the run of small phase errors and the density of saturated ones.
`timescale 1ns/1ps

module lock_detect #(
  parameter int LOCK_COUNT = 64,       // consecutive cycles with |e| <= 1
  parameter int WINDOW = 32,           // sliding window for saturation
  parameter int UNLOCK_COUNT = 16      // saturated cycles in the window
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              clear,         // the reference stopped and came back
  input  logic              tracking,
  input  logic              handover,
  input  logic signed [3:0] error,
  output logic              locked,
  output logic              lost           // unlock rule fired
);

  localparam int LW = $clog2(LOCK_COUNT);
  localparam int SW = $clog2(WINDOW) + 1;

  logic          small_error, saturated, unlock, armed, after_handover;
  logic [LW-1:0] good_count;
  logic [WINDOW-1:0] history;
  logic [SW-1:0] sat_count;

  assign small_error = (error == 4'sd1) || (error == -4'sd1);
  assign saturated   = (error == 4'sd5) || (error == -4'sd5);
  assign armed       = tracking || after_handover;
  assign unlock      = armed && sat_count >= SW'(UNLOCK_COUNT);
  assign lost        = enable && unlock;

  // HAND-OVER ACQUISITION
  // A hand-over returns the filter to the acquisition gear with the flag kept,
  // so the unlock rule stays armed until the loop tracks again.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      after_handover <= 1'b0;
    else if (!enable || unlock)
      after_handover <= 1'b0;
    else if (handover)
      after_handover <= 1'b1;
    else if (tracking)
      after_handover <= 1'b0;

  // SATURATION WINDOW
  // The window counts only while the rule is armed, so saturated cycles left
  // over from the first acquisition cannot unlock the loop as it enters
  // tracking.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history   <= '0;
      sat_count <= '0;
    end else if (!enable || !armed) begin
      history   <= '0;
      sat_count <= '0;
    end else begin
      history   <= {history[WINDOW-2:0], saturated};
      sat_count <= sat_count + SW'(saturated) - SW'(history[WINDOW-1]);
    end
  end

  // LOCK FLAG
  // Only tracking cycles count toward lock, so the flag never rises in the
  // acquisition gear. A hand-over back to that gear keeps it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      good_count <= '0;
      locked     <= 1'b0;
    end else if (!enable || unlock || clear) begin
      good_count <= '0;
      locked     <= 1'b0;
    end else if (!small_error || !tracking) begin
      good_count <= '0;
    end else if (!locked) begin
      if (good_count == LW'(LOCK_COUNT - 1))
        locked <= 1'b1;
      else
        good_count <= good_count + 1'b1;
    end
  end

endmodule
