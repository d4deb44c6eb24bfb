// Reference watchdog clocked by the divided DCO.
`timescale 1ns/1ps

module ref_watchdog #(
  parameter int LIMIT = 8              // divided DCO cycles without a reference edge
) (
  input  logic ref_clk,
  input  logic rst_n,                  // reference domain
  input  logic div_clk,
  input  logic div_rst,                // divider reset, clears the divided DCO side
  output logic ref_lost,               // divided DCO domain
  output logic returned                // one reference cycle, once the reference is back
);

  localparam int QW = $clog2(LIMIT + 1);

  // REFERENCE SIDE
  // The toggle changes on the falling REF edge. In lock the divided DCO rises
  // near the rising REF edge, and a loop that dithers across the sampling edge
  // could hide every change of a toggle taken on that same edge.
  logic       toggle;
  logic [1:0] lost_sync;
  logic       acknowledge;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n)
      toggle <= 1'b0;
    else
      toggle <= !toggle;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lost_sync   <= '0;
      acknowledge <= 1'b0;
    end else begin
      lost_sync   <= {lost_sync[0], ref_lost};
      acknowledge <= lost_sync[1];
    end

  assign returned = lost_sync[1] && !acknowledge;

  // DIVIDED DCO SIDE
  // The divided DCO stops while the divider is held in reset, and its first edge
  // comes 14 to 16 DCO cycles after the release, so the asynchronous clear never
  // ends close to a clock edge.
  logic [2:0]    toggle_sync;
  logic [1:0]    acknowledge_sync;
  logic [QW-1:0] quiet;
  logic          changed;

  assign changed = toggle_sync[2] != toggle_sync[1];

  always_ff @(posedge div_clk or posedge div_rst)
    if (div_rst) begin
      toggle_sync      <= '0;
      acknowledge_sync <= '0;
      quiet            <= '0;
      ref_lost         <= 1'b0;
    end else begin
      toggle_sync      <= {toggle_sync[1:0], toggle};
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};

      if (changed)
        quiet <= '0;
      else if (quiet != QW'(LIMIT))
        quiet <= quiet + 1'b1;

      // The flag is held until the reference side has acknowledged it, because
      // that side drops its own lock flag on the same edge. Releasing it earlier
      // would let `locked` rise for a moment after the reference returns.
      if (!changed && quiet == QW'(LIMIT - 1))
        ref_lost <= 1'b1;
      else if (changed && acknowledge_sync[1])
        ref_lost <= 1'b0;
    end

endmodule
