`timescale 1ps/1ps

module deser16 (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  rxd,
  input  logic [3:0]  burst_words,
  output logic [15:0] word,
  output logic        word_valid,
  output logic        word_first,
  output logic        word_last,
  output logic [7:0]  preamble_faults
);

  // The aligner takes three cycles, so that each holds little logic at 535 ps. The first
  // marks the 0-to-1 transitions after the idle level with the 3 bits that follow each, the
  // second picks the first one that counts, and the third starts the burst. Words are cut
  // from the cycles of rxd around the one the third stage holds.
  logic [7:0]  newest, marked, picked, aligned, oldest;

  logic [3:0]  words;
  logic [8:0]  preceding;
  logic [10:0] ahead;
  logic [7:0]  valid, closing_fault;
  logic [3:0]  closing_start [8];
  logic        idle_seen;
  logic [7:0]  valid_marked, fault_marked;
  logic [3:0]  start_marked [8];

  logic [7:0]  candidate;
  logic [3:0]  pick_start [8];
  logic [7:0]  pick_fault, pick_any;
  logic        found_picked, fault_picked;
  logic [3:0]  start_picked;

  logic        receiving;
  logic        found;
  logic [4:0]  remaining;
  logic        final_cycle;
  logic [2:0]  offset;
  logic [7:0]  search_mask;
  logic        fault_event, fault_carry;
  logic        first_pending;
  logic        word_due;
  logic [23:0] window;

  // a burst_words of 0 reads as 1
  assign words = (burst_words == 4'd0) ? 4'd1 : burst_words;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      newest <= '0;
      marked <= '0;
      picked <= '0;
      aligned <= '0;
      oldest <= '0;
    end else begin
      newest <= rxd;
      marked <= newest;
      picked <= marked;
      aligned <= picked;
      oldest <= aligned;
    end
  end

  // transitions and their closing 1-to-0
  assign preceding = {marked, picked[7]};
  assign ahead = {newest[2:0], marked};

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      valid[i] = ~preceding[i] & marked[i]
                 & (idle_seen | (|picked) | (|(marked & ((8'd1 << i) - 8'd1))));
      closing_fault[i] = 1'b1;
      if (!ahead[i + 1]) begin
        closing_start[i] = 4'(i + 2);
      end else if (!ahead[i + 2]) begin
        closing_start[i] = 4'(i + 3);
        closing_fault[i] = 1'b0;
      end else if (!ahead[i + 3]) begin
        closing_start[i] = 4'(i + 4);
      end else begin
        closing_start[i] = 4'(i + 3);
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      idle_seen <= 1'b0;
      valid_marked <= '0;
      fault_marked <= '0;
      for (int i = 0; i < 8; i++)
        start_marked[i] <= '0;
    end else begin
      if (|picked)
        idle_seen <= 1'b1;
      valid_marked <= valid;
      fault_marked <= closing_fault;
      for (int i = 0; i < 8; i++)
        start_marked[i] <= closing_start[i];
    end
  end

  // first transition, as a tree of pairs
  always_comb begin
    // the first search after a burst starts after its last bit
    candidate = valid_marked & (search_mask | {8{~final_cycle}});
    for (int i = 0; i < 8; i++) begin
      pick_start[i] = start_marked[i];
      pick_fault[i] = fault_marked[i];
      pick_any[i] = candidate[i];
    end
    for (int level = 0; level < 3; level++) begin
      for (int i = 0; i < 8; i++) begin
        if (i % (2 << level) == 0) begin
          pick_start[i] = pick_any[i] ? pick_start[i] : pick_start[i + (1 << level)];
          pick_fault[i] = pick_any[i] ? pick_fault[i] : pick_fault[i + (1 << level)];
          pick_any[i] = pick_any[i] | pick_any[i + (1 << level)];
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      found_picked <= 1'b0;
      start_picked <= '0;
      fault_picked <= 1'b0;
    end else begin
      found_picked <= pick_any[0];
      start_picked <= pick_start[0];
      fault_picked <= pick_fault[0];
    end
  end

  // burst start and length
  assign found = ~receiving & found_picked;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      receiving <= 1'b0;
      remaining <= '0;
      final_cycle <= 1'b0;
      word_due <= 1'b0;
      offset <= '0;
      search_mask <= '1;
      fault_event <= 1'b0;
    end else begin
      fault_event <= found & fault_picked;
      if (receiving) begin
        remaining <= remaining - 5'd1;
        final_cycle <= remaining == 5'd2;
        word_due <= ~remaining[0] & ~final_cycle;
        if (final_cycle)
          receiving <= 1'b0;
      end else if (found) begin
        receiving <= 1'b1;
        offset <= start_picked[2:0];
        // a payload starting in the next cycle of rxd adds one cycle
        remaining <= start_picked[3] ? {words, 1'b0} : {words - 4'd1, 1'b1};
        final_cycle <= ~start_picked[3] & (words == 4'd1);
        word_due <= ~start_picked[3];
        search_mask <= ~((8'd2 << start_picked[2:0]) - 8'd1);
      end
    end
  end

  // word output, one every other cycle of the burst
  assign window = {picked, aligned, oldest};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      word_valid <= 1'b0;
      word_first <= 1'b0;
      word_last <= 1'b0;
      first_pending <= 1'b0;
    end else begin
      word_valid <= word_due;
      word_first <= word_due & first_pending;
      word_last <= word_due & final_cycle;
      // word is cut every cycle and read only with word_valid, which keeps word_due's load small
      word <= 16'(window >> offset);
      if (word_due)
        first_pending <= 1'b0;
      if (found)
        first_pending <= 1'b1;
    end
  end

  // preamble faults, a saturating count in two nibbles with the carry between them registered,
  // because an 8-bit increment missed the 535 ps cycle at the slow corner. fault_event never
  // comes on two cycles in a row (a burst start is followed by a receiving cycle), so the upper
  // nibble has taken the carry before the next event.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preamble_faults <= '0;
      fault_carry <= 1'b0;
    end else begin
      fault_carry <= fault_event && preamble_faults[3:0] == 4'hF && preamble_faults[7:4] != 4'hF;
      if (fault_event && preamble_faults != 8'hFF)
        preamble_faults[3:0] <= preamble_faults[3:0] + 4'd1;
      if (fault_carry)
        preamble_faults[7:4] <= preamble_faults[7:4] + 4'd1;
    end
  end

endmodule
