`timescale 1ps/1ps

// longest run of passing settings over one sweep of index 0, 1, 2 and on; lead_length is the
// run from index 0, which an arc on the circular axis joins to the run that ends the sweep
module passing_run (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       judged,
  input  logic       passing,
  input  logic [5:0] index,
  output logic [5:0] best_start,
  output logic [6:0] best_length,
  output logic [6:0] run_length,
  output logic [6:0] lead_length
);

  logic [5:0] run_start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_start <= '0;
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      lead_length <= '0;
    end else if (clear) begin
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      lead_length <= '0;
    end else if (judged) begin
      if (passing) begin
        if (run_length == 0)
          run_start <= index;
        run_length <= run_length + 7'd1;
        if (run_length + 7'd1 > best_length) begin
          best_start <= (run_length == 0) ? index : run_start;
          best_length <= run_length + 7'd1;
        end
        if (lead_length == {1'b0, index})
          lead_length <= lead_length + 7'd1;
      end else begin
        run_length <= '0;
      end
    end
  end

endmodule
