`timescale 1ps/1ps

module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [6:0]  seed,
  input  logic [7:0]  check_bits,
  input  logic [15:0] word,
  input  logic        word_valid,
  input  logic        word_first,
  input  logic        word_last,
  output logic [7:0]  errors,
  output logic [7:0]  bits_checked,
  output logic        done
);

  logic        active;
  logic [6:0]  state;
  logic [8:0]  position;

  logic        accept;
  logic [6:0]  start_state, next_state;
  logic [8:0]  start_position;
  logic [15:0] expected;
  logic [15:0] in_range;
  logic [4:0]  count;

  logic        compared_valid, compared_first, compared_last;
  logic [15:0] mismatch;
  logic [4:0]  compared_count;

  logic        counted_valid, counted_first, counted_last;
  logic [4:0]  counted_errors, counted_bits;

  logic        closing;
  logic [7:0]  running_errors, running_checked;

  assign accept = word_valid & (word_first | active);
  assign start_state = word_first ? seed : state;
  assign start_position = word_first ? 9'd0 : position;

  // sixteen generator steps, payload bit 0 first
  function automatic logic [22:0] generate_word(input logic [6:0] from);
    logic [6:0]  generator;
    logic [15:0] bits;
    generator = from;
    for (int j = 0; j < 16; j++) begin
      bits[j] = generator[6] ^ generator[5];
      generator = {generator[5:0], bits[j]};
    end
    return {generator, bits};
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] total;
    total = '0;
    for (int j = 0; j < 16; j++)
      total = total + 5'(bits[j]);
    return total;
  endfunction

  assign {next_state, expected} = generate_word(start_state);

  // bits of this word within check_bits
  always_comb begin
    if (start_position >= {1'b0, check_bits})
      count = '0;
    else if ({1'b0, check_bits} - start_position >= 9'd16)
      count = 5'd16;
    else
      count = 5'({1'b0, check_bits} - start_position);
    for (int j = 0; j < 16; j++)
      in_range[j] = 5'(j) < count;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active <= 1'b0;
      state <= '0;
      position <= '0;
      compared_valid <= 1'b0;
      compared_first <= 1'b0;
      compared_last <= 1'b0;
      mismatch <= '0;
      compared_count <= '0;
    end else begin
      compared_valid <= accept;
      if (accept) begin
        active <= ~word_last;
        state <= next_state;
        // stops at 256, beyond the largest check_bits
        position <= start_position[8] ? start_position : start_position + 9'd16;
        compared_first <= word_first;
        compared_last <= word_last;
        mismatch <= (word ^ expected) & in_range;
        compared_count <= count;
      end
    end
  end

  // error count, one pipeline stage a step
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      counted_valid <= 1'b0;
      counted_first <= 1'b0;
      counted_last <= 1'b0;
      counted_errors <= '0;
      counted_bits <= '0;
    end else begin
      counted_valid <= compared_valid;
      counted_first <= compared_first;
      counted_last <= compared_last;
      counted_errors <= ones(mismatch);
      counted_bits <= compared_count;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running_errors <= '0;
      running_checked <= '0;
      closing <= 1'b0;
    end else begin
      closing <= counted_valid & counted_last;
      if (counted_valid) begin
        running_errors <= (counted_first ? 8'd0 : running_errors) + 8'(counted_errors);
        running_checked <= (counted_first ? 8'd0 : running_checked) + 8'(counted_bits);
      end
    end
  end

  // A burst that ends before check_bits counts its missing bits as errors, as the model's
  // comparison does, so errors never exceeds check_bits and needs no saturation.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors <= '0;
      bits_checked <= '0;
      done <= 1'b0;
    end else begin
      done <= closing;
      if (closing) begin
        errors <= running_errors + (check_bits - running_checked);
        bits_checked <= running_checked;
      end
    end
  end

endmodule
