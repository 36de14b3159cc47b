`timescale 1ps/1fs

// simulation only: the loop's logic around a ring whose frequency the testbench sets
module fll_loop_tb (
  input  logic        rst_n,
  input  logic        start,
  input  logic        hold,
  output logic [15:0] code,
  output logic [9:0]  dac_code,
  output logic        busy,
  output logic        lock,
  output logic        fail
);

  logic clk_ctrl, clk_rx;

  bench_clocks clocks (.clk_ctrl(clk_ctrl), .clk_rx(clk_rx));

  logic ctrl_rst_n, rx_rst_n;

  reset_sync ctrl_reset (.clk(clk_ctrl), .rst_n(rst_n), .sync_rst_n(ctrl_rst_n));
  reset_sync rx_reset (.clk(clk_rx), .rst_n(rst_n), .sync_rst_n(rx_rst_n));

  fll loop (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .clk_rx(clk_rx), .rx_count_rst_n(rx_rst_n),
    .start(start), .hold(hold), .code(code), .busy(busy), .lock(lock), .fail(fail)
  );

  mash2 dac_dither (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .enable(busy | lock), .code(code), .dac_code(dac_code)
  );

endmodule
