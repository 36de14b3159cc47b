`timescale 1ps/1ps

module mash2 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] code,
  output logic [9:0]  dac_code
);

  logic [5:0]  first_sum, second_sum;
  logic        second_carry_last;
  logic [5:0]  first_next, second_next;
  logic        first_out, second_out;
  logic signed [11:0] dither, unclamped;

  // two cascaded first-order accumulators
  assign {first_out, first_next} = {1'b0, first_sum} + {1'b0, code[5:0]};
  assign {second_out, second_next} = {1'b0, second_sum} + {1'b0, first_next};

  // y = c1 + c2 - c2 delayed, one of -1, 0, +1, +2
  assign dither = enable ? 12'(first_out) + 12'(second_out) - 12'(second_carry_last) : 12'sd0;
  assign unclamped = $signed({2'b00, code[15:6]}) + dither;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_sum <= '0;
      second_sum <= '0;
      second_carry_last <= 1'b0;
      // mid-scale, where the loop's code starts
      dac_code <= 10'd512;
    end else begin
      if (enable) begin
        first_sum <= first_next;
        second_sum <= second_next;
        second_carry_last <= second_out;
      end else begin
        first_sum <= '0;
        second_sum <= '0;
        second_carry_last <= 1'b0;
      end

      // the sum is clamped so that the code never wraps at either end of the dac
      if (unclamped < 0)
        dac_code <= '0;
      else if (unclamped > 12'sd1023)
        dac_code <= 10'd1023;
      else
        dac_code <= unclamped[9:0];
    end
  end

endmodule
