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
  input  logic              tracking,
  input  logic signed [3:0] error,
  output logic              locked,
  output logic              lost           // unlock rule fired
);

  localparam int LW = $clog2(LOCK_COUNT);
  localparam int SW = $clog2(WINDOW) + 1;

  logic          small_error, saturated, unlock;
  logic [LW-1:0] good_count;
  logic [WINDOW-1:0] history;
  logic [SW-1:0] sat_count;

  assign small_error = (error == 4'sd1) || (error == -4'sd1);
  assign saturated   = (error == 4'sd5) || (error == -4'sd5);
  assign unlock      = tracking && sat_count >= SW'(UNLOCK_COUNT);
  assign lost        = enable && unlock;

  // SATURATION WINDOW
  // The window counts only in tracking, so saturated cycles left over from the
  // acquisition gear cannot unlock the loop as it enters tracking.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history   <= '0;
      sat_count <= '0;
    end else if (!enable || !tracking) begin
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
    end else if (!enable || unlock) begin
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
