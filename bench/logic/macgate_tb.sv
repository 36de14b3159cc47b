`timescale 1ps/1fs

// simulation only: macgate_ctrl with clk_ctrl at 875 MHz and clk_rx from a ring whose frequency
// the testbench sets; rxd, rd_expect and the register port are driven by the test
module macgate_tb (
  input  logic        rst_n,
  input  logic [7:0]  rxd,
  input  logic        rd_expect,
  input  logic [4:0]  csr_addr,
  input  logic [15:0] csr_wdata,
  input  logic        csr_we,
  output logic [15:0] word,
  output logic        word_valid,
  output logic [15:0] csr_rdata,
  output logic [9:0]  dac_code,
  output logic [5:0]  vref_code,
  output logic [5:0]  edge_vref_code,
  output logic        edge_select,
  output logic [3:0]  trim,
  output logic        phase_sel,
  output logic        gate_en,
  output logic        odt_en,
  output logic        fll_lock,
  output logic        train_done,
  output logic        cal_fail,
  output logic        burst_timeout
);

  logic clk_ctrl, clk_rx;

  bench_clocks clocks (.clk_ctrl(clk_ctrl), .clk_rx(clk_rx));

  macgate_ctrl dut (.*);

endmodule
