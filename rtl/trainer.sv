`timescale 1ps/1ps

module trainer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       track,
  input  logic       burst_done,
  input  logic [7:0] burst_errors,
  input  logic       burst_timeout,
  output logic [4:0] position,
  output logic [5:0] vref_code,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic       fell_back,
  output logic [4:0] trained_position,
  output logic [5:0] trained_vref
);

  localparam logic [5:0] VREF_NOMINAL = 6'd32;
  localparam logic [6:0] EDGE_WINDOW = 7'd8;

  typedef enum logic [1:0] {IDLE, MEASURE, ARC, CLOSE} step_t;
  typedef enum logic [2:0] {PHASE_FIRST, VREF, PHASE_FINAL, LOW_EDGE, HIGH_EDGE} scan_t;

  step_t      step;
  scan_t      scan;
  logic [5:0] index;

  // longest passing run so far, as clock_trim's search keeps it
  logic [5:0] best_start;
  logic [6:0] run_length, best_length, lead_length;
  logic       judged, clear;

  logic       circular;
  logic [6:0] settings;
  logic       passing;
  logic       last_setting;

  logic [6:0] wrap_length;
  logic       use_wrap;
  logic [6:0] arc_start, arc_length;
  logic [6:0] arc_start_held, arc_length_held;
  logic [5:0] middle;
  logic [5:0] midpoint;

  // edges of the trained arc, first and last passing position
  logic [4:0] low_edge, high_edge;
  logic [4:0] tracked_low, tracked_high, tracked_span, tracked_middle;
  logic       low_found, high_found;

  assign circular = scan == PHASE_FIRST || scan == PHASE_FINAL;
  assign settings = circular ? 7'd32 : (scan == VREF) ? 7'd64 : EDGE_WINDOW;
  assign passing = burst_errors == 8'd0;
  assign last_setting = {1'b0, index} == settings - 7'd1;
  assign judged = !start && !track && !(busy && burst_timeout) && step == MEASURE && burst_done;
  assign clear = start || track || (!(busy && burst_timeout) && step == CLOSE);

  passing_run runs (
    .clk, .rst_n, .clear, .judged, .passing, .index,
    .best_start, .best_length, .run_length, .lead_length
  );

  // The circular search's second lap can only lengthen the run that ends on the last
  // setting, by the passing run at the start, so it is done here in one step.
  assign wrap_length = run_length + lead_length;
  assign use_wrap = circular && run_length != 0 && best_length != settings
                    && wrap_length > best_length;
  assign arc_start = use_wrap ? settings - run_length : {1'b0, best_start};
  assign arc_length = use_wrap ? wrap_length : best_length;
  assign middle = 6'(arc_start_held + ((arc_length_held - 7'd1) >> 1));

  // every setting passing leaves the arc without an edge, and position 0 is taken
  assign midpoint = !circular ? middle
                    : (arc_length_held == settings) ? 6'd0
                    : {1'b0, middle[4:0]};

  // the low window reads low_edge - 4 to low_edge + 3 and the high window high_edge - 3 to
  // high_edge + 4, so an edge moved by up to 3 positions either way still has a failing and a
  // passing position beside it in its window
  assign low_found = run_length != 0 && run_length != EDGE_WINDOW;
  assign high_found = lead_length != 0 && lead_length != EDGE_WINDOW;
  assign tracked_low = 5'(low_edge + 5'd4 - run_length[4:0]);
  assign tracked_high = 5'(high_edge + lead_length[4:0] - 5'd4);
  assign tracked_span = 5'(tracked_high - low_edge);
  assign tracked_middle = 5'(low_edge + (tracked_span >> 1));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= IDLE;
      scan <= PHASE_FIRST;
      index <= '0;
      arc_start_held <= '0;
      arc_length_held <= '0;
      position <= '0;
      vref_code <= VREF_NOMINAL;
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      trained_position <= '0;
      trained_vref <= VREF_NOMINAL;
      low_edge <= '0;
      high_edge <= '0;
      fell_back <= 1'b0;
    end else if (start) begin
      step <= MEASURE;
      scan <= PHASE_FIRST;
      index <= '0;
      position <= '0;
      vref_code <= VREF_NOMINAL;
      busy <= 1'b1;
      done <= 1'b0;
      fail <= 1'b0;
      fell_back <= 1'b0;
    end else if (track) begin
      step <= MEASURE;
      scan <= LOW_EDGE;
      index <= '0;
      position <= 5'(low_edge - 5'd4);
      vref_code <= trained_vref;
      busy <= 1'b1;
      done <= 1'b0;
      fail <= 1'b0;
      fell_back <= 1'b0;
    end else if (busy && burst_timeout) begin
      step <= IDLE;
      position <= trained_position;
      vref_code <= trained_vref;
      busy <= 1'b0;
      fail <= 1'b1;
    end else begin
      case (step)
        MEASURE: begin
          if (burst_done) begin
            if (last_setting) begin
              step <= ARC;
            end else begin
              index <= index + 6'd1;
              if (scan == VREF)
                vref_code <= vref_code + 6'd1;
              else
                position <= position + 5'd1;
            end
          end
        end

        ARC: begin
          step <= CLOSE;
          arc_start_held <= arc_start;
          arc_length_held <= arc_length;
        end

        CLOSE: begin
          index <= '0;
          if (scan == LOW_EDGE || scan == HIGH_EDGE) begin
            step <= MEASURE;
            if (scan == LOW_EDGE && low_found) begin
              scan <= HIGH_EDGE;
              low_edge <= tracked_low;
              position <= 5'(high_edge - 5'd3);
            end else if (scan == HIGH_EDGE && high_found) begin
              step <= IDLE;
              high_edge <= tracked_high;
              position <= tracked_middle;
              trained_position <= tracked_middle;
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              // an edge outside its window, or none, sends the step on to the whole search
              scan <= PHASE_FIRST;
              position <= '0;
              vref_code <= VREF_NOMINAL;
              fell_back <= 1'b1;
            end
          end else if (arc_length_held == 0) begin
            step <= IDLE;
            position <= trained_position;
            vref_code <= trained_vref;
            busy <= 1'b0;
            fail <= 1'b1;
          end else begin
            step <= MEASURE;
            case (scan)
              PHASE_FIRST: begin
                scan <= VREF;
                position <= midpoint[4:0];
                vref_code <= '0;
              end
              VREF: begin
                scan <= PHASE_FINAL;
                position <= '0;
                vref_code <= midpoint;
              end
              default: begin
                step <= IDLE;
                position <= midpoint[4:0];
                trained_position <= midpoint[4:0];
                low_edge <= arc_start_held[4:0];
                high_edge <= 5'(arc_start_held + arc_length_held - 7'd1);
                trained_vref <= vref_code;
                busy <= 1'b0;
                done <= 1'b1;
              end
            endcase
          end
        end

        default: ;
      endcase
    end
  end

endmodule
