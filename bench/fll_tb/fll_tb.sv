`timescale 1ps/1fs

// simulation only: the frequency loop, dither and burst sequencer around a ring whose frequency
// the testbench sets; the trainer and the receive path are left out
module fll_tb (
  input  logic        rst_n,
  input  logic        start_calibration,
  input  logic        rd_expect,
  output logic [15:0] code,
  output logic [9:0]  dac_code,
  output logic        busy,
  output logic        lock,
  output logic        fail,
  output logic        gate_en,
  output logic        rx_run,
  output logic        cal_fail
);

  logic clk_ctrl, clk_rx;

  bench_clocks clocks (.clk_ctrl(clk_ctrl), .clk_rx(clk_rx));

  logic ctrl_rst_n, rx_rst_n;

  reset_sync ctrl_reset (.clk(clk_ctrl), .rst_n(rst_n), .sync_rst_n(ctrl_rst_n));
  reset_sync rx_reset (.clk(clk_rx), .rst_n(rst_n), .sync_rst_n(rx_rst_n));

  logic fll_start, fll_hold;

  fll loop (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .clk_rx(clk_rx), .rx_count_rst_n(rx_rst_n),
    .start(fll_start), .hold(fll_hold), .code(code), .busy(busy), .lock(lock), .fail(fail)
  );

  mash2 dac_dither (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .enable(busy | lock), .code(code), .dac_code(dac_code)
  );

  logic unused_trainer_start, unused_between, unused_timeout, unused_seen, unused_calibrating, unused_done;

  burst_seq sequencer (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n),
    .start_calibration(start_calibration), .start_training(1'b0),
    .rd_expect(rd_expect), .fll_lock(lock), .fll_fail(fail),
    .word_valid(1'b0), .word_first(1'b0), .word_last(1'b0),
    .trainer_busy(1'b0), .trainer_done(1'b0), .trainer_fail(1'b0),
    .phase_changed(1'b0),
    .lock_timeout(16'h1000), .acquisition_timeout(16'd128), .training_timeout(16'h1000),
    .settle_cycles(8'd16),
    .fll_start(fll_start), .fll_hold(fll_hold), .gate_en(gate_en), .rx_run(rx_run),
    .trainer_start(unused_trainer_start), .between_bursts(unused_between),
    .burst_timeout(unused_timeout), .timeout_seen(unused_seen), .calibrating(unused_calibrating),
    .train_done(unused_done), .cal_fail(cal_fail)
  );

endmodule
