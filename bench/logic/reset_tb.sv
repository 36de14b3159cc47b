`timescale 1ps/1ps

module reset_tb;
  logic clk_ctrl = 1'b0;
  logic clk_rx = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] rxd = 8'hff;
  logic rd_expect = 1'b0;
  logic [4:0] csr_addr = '0;
  logic [15:0] csr_wdata = '0;
  logic csr_we = 1'b0;

  logic [15:0] word;
  logic word_valid;
  logic [15:0] csr_rdata;
  logic [9:0] dac_code;
  logic [5:0] vref_code, edge_vref_code;
  logic edge_select;
  logic [3:0] trim;
  logic phase_sel, gate_en, odt_en;
  logic fll_lock, train_done, cal_fail, burst_timeout;

  macgate_ctrl dut (.*);

  always #571 clk_ctrl = ~clk_ctrl;
  always #286 clk_rx = ~clk_rx;

  wire [66:0] outputs = {word, word_valid, csr_rdata, dac_code, vref_code, edge_vref_code, edge_select, trim, phase_sel, gate_en,
                         odt_en, fll_lock, train_done, cal_fail, burst_timeout};

  integer unknowns = 0;
  integer checks = 0;

  task automatic count_unknowns(input string when);
    integer bit_index;
    for (bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknowns++;
        $display("reset_tb: output bit %0d is %b %s", bit_index, outputs[bit_index], when);
      end
    end
    checks++;
  endtask

  // every register address read back under reset and after release
  initial begin
    integer address;
    repeat (4) @(posedge clk_ctrl);
    #100 count_unknowns("with rst_n low");
    for (address = 0; address < 32; address++) begin
      csr_addr = address[4:0];
      @(posedge clk_ctrl);
      #100 count_unknowns($sformatf("with rst_n low, csr_addr %0d", address));
    end

    rst_n = 1'b1;
    repeat (16) @(posedge clk_ctrl);
    for (address = 0; address < 32; address++) begin
      csr_addr = address[4:0];
      @(posedge clk_ctrl);
      #100 count_unknowns($sformatf("after release, csr_addr %0d", address));
    end

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
