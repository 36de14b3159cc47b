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

  logic        wanted, centre_row, centre_column, passing, last_point;
  logic        expired, judged;

  // longest passing arc of the centre row and run of the centre column, kept as the trainer
  // keeps its own
  logic [5:0]  best_start, column_best_start;
  logic [6:0]  run_length, best_length, lead_length, column_best_length;
  logic [6:0]  wrap_length;

  assign centre_row = vref_code == centre_vref_held;
  assign centre_column = position == centre_position_held;
  assign wanted = !cross_held || centre_row || centre_column;
  assign passing = burst_done && burst_errors == 8'd0;
  assign last_point = position == 5'd31 && vref_code == 6'd63;
  assign wrap_length = run_length + lead_length;
  assign expired = !ready || timer >= {time_limit, 10'd0};
  assign judged = !start && busy && !expired && step == MEASURE && (burst_done || burst_timeout);

  passing_run row_runs (
    .clk, .rst_n, .clear(start), .judged(judged && centre_row), .passing, .index({1'b0, position}),
    .best_start, .best_length, .run_length, .lead_length
  );

  passing_run column_runs (
    .clk, .rst_n, .clear(start), .judged(judged && centre_column), .passing, .index(vref_code),
    .best_start(column_best_start), .best_length(column_best_length), .run_length(), .lead_length()
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      cross_held <= 1'b0;
      centre_position_held <= '0;
      centre_vref_held <= '0;
      timer <= '0;
      row_building <= '0;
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
      position <= '0;
      vref_code <= '0;
      busy <= ready;
      done <= 1'b0;
      fail <= !ready;
      width <= '0;
      width_start <= '0;
      height <= '0;
      height_bottom <= '0;
    end else if (busy && expired) begin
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
                width_start <= best_start[4:0];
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
