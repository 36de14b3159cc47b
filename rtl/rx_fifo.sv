`timescale 1ps/1ps

module rx_fifo (
  input  logic        write_clk,
  input  logic        write_rst_n,
  input  logic [17:0] write_data,
  input  logic        write_valid,
  output logic        overflow,
  input  logic        read_clk,
  input  logic        read_rst_n,
  output logic [17:0] read_data,
  output logic        read_valid,
  output logic        read_overflow
);

  logic [17:0] entries [8];

  logic [3:0]  write_binary, write_gray;
  logic [7:0]  write_select;
  logic [3:0]  read_gray_meta, read_gray_sync;
  logic [3:0]  write_next, write_gray_next, write_gray_after;
  logic        writing;
  logic        full;

  logic [3:0]  read_binary, read_gray;
  logic [3:0]  write_gray_meta, write_gray_sync;
  logic [3:0]  read_next;
  logic        empty;
  logic        overflow_meta;

  // write side
  assign writing = write_valid & ~full;
  assign write_next = write_binary + 4'd1;
  assign write_gray_next = write_next ^ (write_next >> 1);
  assign write_gray_after = writing ? write_gray_next : write_gray;

  // full is registered, so the write enables of the entries start from flops. It sees the
  // read pointer one write cycle later than a decoded full would, which costs no entry at
  // the word rate.
  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      read_gray_meta <= '0;
      read_gray_sync <= '0;
      full <= 1'b0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
      full <= write_gray_after == {~read_gray_sync[3:2], read_gray_sync[1:0]};
    end
  end

  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      write_binary <= '0;
      write_gray <= '0;
      write_select <= 8'd1;
      overflow <= 1'b0;
    end else begin
      if (write_valid && full)
        overflow <= 1'b1;
      if (writing) begin
        write_binary <= write_next;
        write_gray <= write_gray_next;
        write_select <= {write_select[6:0], write_select[7]};
      end
    end
  end

  always_ff @(posedge write_clk or negedge write_rst_n) begin
    if (!write_rst_n) begin
      for (int i = 0; i < 8; i++)
        entries[i] <= '0;
    end else begin
      for (int i = 0; i < 8; i++)
        if (writing && write_select[i])
          entries[i] <= write_data;
    end
  end

  // read side
  assign read_next = read_binary + 4'd1;
  assign empty = read_gray == write_gray_sync;

  always_ff @(posedge read_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      overflow_meta <= 1'b0;
      read_overflow <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      overflow_meta <= overflow;
      read_overflow <= read_overflow | overflow_meta;
    end
  end

  always_ff @(posedge read_clk or negedge read_rst_n) begin
    if (!read_rst_n) begin
      read_binary <= '0;
      read_gray <= '0;
      read_data <= '0;
      read_valid <= 1'b0;
    end else begin
      read_valid <= ~empty;
      if (!empty) begin
        read_data <= entries[read_binary[2:0]];
        read_binary <= read_next;
        read_gray <= read_next ^ (read_next >> 1);
      end
    end
  end

endmodule
