// Simulation top that runs tidra_ctrl inside ngspice through d_cosim and logs every reference cycle.
`timescale 1ns/1ps

// d_cosim maps the ports in declaration order, inputs to the instance's input
// list and outputs to its output list, and every vector most significant bit
// first. The instance in benches/ctrl.inc relies on this order.

module ctrl_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [8:0] tdc_q,
  input  logic       cmp,
  input  logic       reg_mode,
  input  logic       reg_run_cal,
  input  logic       reg_loop_en,
  input  logic       reg_track,
  input  logic [4:0] reg_coarse,
  input  logic [6:0] reg_fine,
  input  logic [3:0] reg_bias,
  input  logic       reg_auto,
  input  logic       div_clk,
  output logic [4:0] coarse,
  output logic [6:0] therm,
  output logic [3:0] bin,
  output logic [3:0] dac,
  output logic       div_rst,
  output logic       locked,
  output logic       cal_fail,
  output logic       cal_low,
  output logic       cal_done,
  output logic       dachold,
  output logic       range_fail,
  output logic       search,
  output logic       ref_lost
);

  tidra_ctrl u_ctrl (.*);

  // TRACE
  integer trace;
  real    edge_ns;
  integer edge_error;
  logic   seen_edge = 1'b0;

  initial begin
    trace = $fopen("ctrl_trace.csv", "w");
    $fdisplay(trace, "time_ns,e,fine,coarse,dac,locked,gear,cal_state,step,band_step");
    $fflush(trace);
  end

  // The line is written half a cycle later so that it shows the codes that
  // this edge produced.
  always @(posedge clk) begin
    edge_ns    = $realtime;
    edge_error = u_ctrl.error;
    seen_edge  = 1'b1;
  end

  always @(negedge clk) if (seen_edge) begin
    $fdisplay(trace, "%0.3f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", edge_ns, edge_error,
              u_ctrl.fine, coarse, dac, locked, u_ctrl.tracking, u_ctrl.cal_state,
              u_ctrl.seq_step, u_ctrl.band_step);
    $fflush(trace);
  end

endmodule
