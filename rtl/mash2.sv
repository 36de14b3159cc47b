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
  logic signed [2:0] dither;
  logic [9:0]  integer_code, below, above, above_two, dithered;

  // two cascaded first-order accumulators
  assign {first_out, first_next} = {1'b0, first_sum} + {1'b0, code[5:0]};
  assign {second_out, second_next} = {1'b0, second_sum} + {1'b0, first_next};

  // y = c1 + c2 - c2 delayed, one of -1, 0, +1, +2
  assign dither = enable ? $signed({2'b00, first_out}) + $signed({2'b00, second_out})
                           - $signed({2'b00, second_carry_last}) : 3'sd0;

  // the four clamped sums are formed from the integer code beside the accumulators, and the
  // dither only selects one, because an adder behind the accumulators missed the clk cycle at
  // the slow corner. the clamp keeps the code from wrapping at either end of the dac.
  assign integer_code = code[15:6];
  assign below = (integer_code == 10'd0) ? 10'd0 : integer_code - 10'd1;
  assign above = (integer_code == 10'd1023) ? 10'd1023 : integer_code + 10'd1;
  assign above_two = (integer_code >= 10'd1022) ? 10'd1023 : integer_code + 10'd2;

  always_comb begin
    case (dither)
      -3'sd1:  dithered = below;
      3'sd1:   dithered = above;
      3'sd2:   dithered = above_two;
      default: dithered = integer_code;
    endcase
  end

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

      dac_code <= dithered;
    end
  end

endmodule
