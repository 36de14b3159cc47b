`timescale 1ps/1ps

module bist_scan (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cross_only,
  input  logic        ready,
  input  logic [4:0]  centre_position,
  input  logic [5:0]  centre_vref,
  input  logic [15:0] time_limit,
  input  logic        burst_done,
  input  logic [7:0]  burst_errors,
  input  logic        burst_timeout,
  output logic [4:0]  position,
  output logic [5:0]  vref_code,
  output logic        busy,
  output logic        done,
  output logic        fail,
  output logic [5:0]  width,
  output logic [4:0]  width_start,
  output logic [6:0]  height,
  output logic [5:0]  height_bottom,
  output logic [5:0]  row_code,
  output logic [31:0] row_passing
);

  typedef enum logic [2:0] {IDLE, SELECT, MEASURE, ADVANCE, CLOSE} step_t;

  step_t       step;
  logic        cross_held;
  logic [4:0]  centre_position_held;
  logic [5:0]  centre_vref_held;
  logic [25:0] timer;
  logic [31:0] row_building;

  // longest passing arc of the centre row, kept as the trainer keeps it
  logic [4:0]  run_start, best_start;
  logic [6:0]  run_length, best_length, lead_length;
  logic [6:0]  wrap_length;

  // longest passing run of the centre column
  logic [5:0]  column_start, column_best_start;
  logic [6:0]  column_length, column_best_length;

  logic        wanted, centre_row, centre_column, passing, last_point;

  assign centre_row = vref_code == centre_vref_held;
  assign centre_column = position == centre_position_held;
  assign wanted = !cross_held || centre_row || centre_column;
  assign passing = burst_done && burst_errors == 8'd0;
  assign last_point = position == 5'd31 && vref_code == 6'd63;
  assign wrap_length = run_length + lead_length;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      cross_held <= 1'b0;
      centre_position_held <= '0;
      centre_vref_held <= '0;
      timer <= '0;
      row_building <= '0;
      run_start <= '0;
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      lead_length <= '0;
      column_start <= '0;
      column_length <= '0;
      column_best_start <= '0;
      column_best_length <= '0;
      position <= '0;
      vref_code <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      width <= '0;
      width_start <= '0;
      height <= '0;
      height_bottom <= '0;
      row_code <= '0;
      row_passing <= '0;
    end else if (start) begin
      step <= IDLE;
      if (ready)
        step <= SELECT;
      cross_held <= cross_only;
      centre_position_held <= centre_position;
      centre_vref_held <= centre_vref;
      timer <= '0;
      row_building <= '0;
      run_length <= '0;
      best_start <= '0;
      best_length <= '0;
      lead_length <= '0;
      column_length <= '0;
      column_best_start <= '0;
      column_best_length <= '0;
      position <= '0;
      vref_code <= '0;
      busy <= ready;
      done <= 1'b0;
      fail <= !ready;
      width <= '0;
      width_start <= '0;
      height <= '0;
      height_bottom <= '0;
    end else if (busy && (!ready || timer >= {time_limit, 10'd0})) begin
      // a lost lock, a failed calibration or reads that stop all end the scan
      step <= IDLE;
      busy <= 1'b0;
      fail <= 1'b1;
    end else if (busy) begin
      timer <= timer + 26'd1;
      case (step)
        SELECT: begin
          step <= ADVANCE;
          if (wanted)
            step <= MEASURE;
        end

        // a burst that times out is a failing point
        MEASURE: begin
          if (burst_done || burst_timeout) begin
            step <= ADVANCE;
            row_building[position] <= passing;

            if (centre_row) begin
              if (passing) begin
                if (run_length == 0)
                  run_start <= position;
                run_length <= run_length + 7'd1;
                if (run_length + 7'd1 > best_length) begin
                  best_start <= (run_length == 0) ? position : run_start;
                  best_length <= run_length + 7'd1;
                end
                if (lead_length == {2'b0, position})
                  lead_length <= lead_length + 7'd1;
              end else begin
                run_length <= '0;
              end
            end

            if (centre_column) begin
              if (passing) begin
                if (column_length == 0)
                  column_start <= vref_code;
                column_length <= column_length + 7'd1;
                if (column_length + 7'd1 > column_best_length) begin
                  column_best_start <= (column_length == 0) ? vref_code : column_start;
                  column_best_length <= column_length + 7'd1;
                end
              end else begin
                column_length <= '0;
              end
            end
          end
        end

        ADVANCE: begin
          if (position == 5'd31) begin
            row_code <= vref_code;
            row_passing <= row_building;
            row_building <= '0;

            // the arc through position 31 joins the one from position 0
            if (centre_row) begin
              if (run_length != 0 && best_length != 7'd32 && wrap_length > best_length) begin
                width <= 6'(wrap_length);
                width_start <= 5'(7'd32 - run_length);
              end else begin
                width <= 6'(best_length);
                width_start <= best_start;
              end
            end
          end

          if (last_point) begin
            step <= CLOSE;
          end else begin
            step <= SELECT;
            position <= position + 5'd1;
            if (position == 5'd31)
              vref_code <= vref_code + 6'd1;
          end
        end

        // no passing point in the centre row or column is no eye
        CLOSE: begin
          step <= IDLE;
          busy <= 1'b0;
          height <= column_best_length;
          height_bottom <= column_best_start;
          if (column_best_length == 0 || width == 0)
            fail <= 1'b1;
          else
            done <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule
