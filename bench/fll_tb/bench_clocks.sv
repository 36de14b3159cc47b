`timescale 1ps/1fs

// simulation only: clk_ctrl at 875 MHz and clk_rx from a ring whose half period the test sets
module bench_clocks (
  output logic clk_ctrl = 1'b0,
  output logic clk_rx = 1'b0
);

  localparam real CONTROL_HALF_PS = 1.0e6 / 875.0 / 2.0;

  // half period of clk_rx, which is also the ring's period
  real rx_half_ps = 1.0e12 / 3.5e9;
  real control_edge_ps = 0.0;
  real rx_edge_ps = 0.0;

  // edges at exact multiples, so that the 1 fs rounding of each delay never accumulates
  always begin
    control_edge_ps = control_edge_ps + CONTROL_HALF_PS;
    #(control_edge_ps - $realtime) clk_ctrl = ~clk_ctrl;
  end

  always begin
    rx_edge_ps = rx_edge_ps + rx_half_ps;
    #(rx_edge_ps - $realtime) clk_rx = ~clk_rx;
  end

endmodule
