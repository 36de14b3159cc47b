`timescale 1ps/1ps

module fll (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk_rx,
  input  logic        rx_count_rst_n,
  input  logic        start,
  input  logic        hold,
  output logic [15:0] code,
  output logic        busy,
  output logic        lock,
  output logic        fail
);

  localparam logic [15:0] CODE_START = 16'h8000;
  localparam logic [5:0]  FRACTION_HALF = 6'd32;
  localparam logic [2:0]  PROPORTIONAL_STEPS = 3'd4;

  // clk cycles skipped after every code change: rail, dither and sampling flops
  localparam logic [4:0]  SETTLE_CYCLES = 5'd16;

  // lock and saturation tolerances in counts; two counts at M = 8192 is 122 ppm
  localparam logic signed [16:0] CHECK_TOLERANCE = 17'sd2;
  localparam logic signed [16:0] PROPORTIONAL_TOLERANCE = 17'sd1;

  // gain in 1/64 lsb per count at M = 4096, times 8; the start value suits an lsb of 650 ppm
  localparam logic [8:0]  GAIN_START = 9'd96;
  localparam logic [8:0]  GAIN_MIN = 9'd48;
  localparam logic [8:0]  GAIN_MAX = 9'd320;
  localparam logic [10:0] SECANT_MIN = 11'd6;

  typedef enum logic [2:0] {IDLE, SEARCH, FLOOR, PROPORTIONAL, CHECK, TRACK, FAILED} fll_state_t;

  fll_state_t state;

  // gray counter on clk_rx
  // four bits hold one clk_ctrl cycle's count with its sampling uncertainty at the fastest code
  // that the search tries (1023, about 3.3 clk_rx cycles at the fast corner). the counter then
  // runs faster than the 535 ps constraint of clk_rx, so it is kept to an incrementer and a xor.
  logic [3:0] rx_binary, rx_gray, rx_next;

  assign rx_next = rx_binary + 4'd1;

  always_ff @(posedge clk_rx or negedge rx_count_rst_n) begin
    if (!rx_count_rst_n) begin
      rx_binary <= '0;
      rx_gray <= '0;
    end else begin
      rx_binary <= rx_next;
      rx_gray <= rx_next ^ (rx_next >> 1);
    end
  end

  // two-flop sample on clk and the count since the last sample
  logic [3:0] gray_meta, gray_sync, sample, last_sample, delta;

  assign sample = {gray_sync[3], ^gray_sync[3:2], ^gray_sync[3:1], ^gray_sync[3:0]};
  assign delta = sample - last_sample;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      last_sample <= '0;
    end else begin
      gray_meta <= rx_gray;
      gray_sync <= gray_meta;
      last_sample <= sample;
    end
  end

  // the delta seen now covers the clk cycle that ended two edges ago, because of the two sampling
  // flops. it counts only when hold was low on that cycle, on both of its neighbours and since,
  // so a realignment at either end of a read never reaches the count.
  logic [2:0] hold_history;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      hold_history <= '1;
    else
      hold_history <= {hold_history[1:0], hold};
  end

  // window of the current gear
  typedef enum logic [3:0] {COUNT, EVALUATE, MEASURE, PREPARE, DIVIDE, ADOPT, MULTIPLY, SCALE, STEP, DECIDE} phase_t;

  phase_t      phase;
  logic [13:0] window_length, window_size;
  logic [15:0] window_count, target;
  logic [4:0]  settle;
  logic        counting, window_full, eligible;

  always_comb begin
    case (state)
      SEARCH, FLOOR: window_size = 14'd256;
      PROPORTIONAL:  window_size = 14'd4096;
      default:       window_size = 14'd8192;
    endcase
  end

  assign target = {1'b0, window_size, 1'b0};
  assign counting = state != IDLE && state != FAILED;
  assign window_full = window_length == window_size;
  assign eligible = counting && phase == COUNT && !window_full && settle == '0 && hold_history == '0 && !hold
                    && !start;

  // the count of an eligible cycle is added one cycle later, off the path that decides it
  logic [3:0] delta_counted;
  logic       add_delta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delta_counted <= '0;
      add_delta <= 1'b0;
    end else begin
      delta_counted <= delta;
      add_delta <= eligible;
    end
  end

  // error of a full window, kept while the step is worked out over the next cycles
  logic signed [16:0] error_full, tolerance;
  logic signed [9:0]  error;
  logic [9:0]         error_size;
  logic               fast, above, slow_beyond, fast_beyond, in_tolerance;

  assign error_full = $signed({1'b0, window_count}) - $signed({1'b0, target});
  assign tolerance = (state == PROPORTIONAL) ? PROPORTIONAL_TOLERANCE : CHECK_TOLERANCE;
  assign error_size = error[9] ? 10'(-error) : 10'(error);

  // secant gain: the last step moved the code by last_move and the error by error_moved, and
  // their ratio is the loop's own gain. it replaces the gain when the error moved by at least
  // SECANT_MIN counts in the expected direction, so that a noisy count never sets it.
  logic [8:0]         gain;
  logic signed [9:0]  last_error;
  logic signed [16:0] last_move;
  logic [2:0]         steps_taken;
  logic signed [10:0] error_moved;
  logic [10:0]        error_change;
  logic [15:0]        move_size;
  logic               secant_usable, secant;

  assign error_moved = $signed({error[9], error}) - $signed({last_error[9], last_error});
  assign error_change = error_moved[10] ? 11'(-error_moved) : 11'(error_moved);
  assign move_size = last_move[16] ? 16'(-last_move) : 16'(last_move);
  assign secant_usable = state == PROPORTIONAL && steps_taken != '0 && last_move != '0
                         && error_moved[10] == last_move[16] && error_change >= SECANT_MIN;

  // long division, gain = 8 |last_move| / |error_moved|, one numerator bit a cycle
  logic [18:0] dividend;
  logic [9:0]  divisor;
  logic [10:0] remainder;
  logic [11:0] trial_remainder;
  logic [9:0]  quotient;
  logic        overflow;
  logic [4:0]  bits_left;
  logic [8:0]  gain_measured;

  assign trial_remainder = {remainder, dividend[18]};

  always_comb begin
    if (overflow || quotient > 10'(GAIN_MAX))
      gain_measured = GAIN_MAX;
    else if (quotient < 10'(GAIN_MIN))
      gain_measured = GAIN_MIN;
    else
      gain_measured = quotient[8:0];
  end

  // shift-and-add product gain x |error|, then the step scaled to the gear's window
  logic [8:0]  multiplier;
  logic [16:0] addend, product, step, step_held;
  logic [16:0] code_raised, code_lowered;
  logic [15:0] code_next;

  always_comb begin
    case (state)
      PROPORTIONAL: step = product >> 3;
      CHECK:        step = product >> 4;
      default:      step = product >> 5;
    endcase
  end

  // the scaled step is registered a cycle ahead of the add, because the scaling and the
  // 17-bit add missed the clk cycle together at the slow corner
  assign code_raised = {1'b0, code} + step_held;
  assign code_lowered = {1'b0, code} - step_held;

  // search: trial is the integer bit under test
  logic [9:0] trial, integer_kept;

  assign integer_kept = fast ? (code[15:6] & ~trial) : code[15:6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      phase <= COUNT;
      code <= CODE_START;
      busy <= 1'b0;
      lock <= 1'b0;
      fail <= 1'b0;
      trial <= '0;
      window_length <= '0;
      window_count <= '0;
      settle <= '0;
      error <= '0;
      fast <= 1'b0;
      above <= 1'b0;
      slow_beyond <= 1'b0;
      fast_beyond <= 1'b0;
      in_tolerance <= 1'b0;
      gain <= GAIN_START;
      last_error <= '0;
      last_move <= '0;
      steps_taken <= '0;
      dividend <= '0;
      divisor <= '0;
      remainder <= '0;
      quotient <= '0;
      overflow <= 1'b0;
      bits_left <= '0;
      multiplier <= '0;
      addend <= '0;
      product <= '0;
      step_held <= '0;
      secant <= 1'b0;
      code_next <= '0;
    end else if (start) begin
      state <= SEARCH;
      phase <= COUNT;
      code <= CODE_START;
      busy <= 1'b1;
      lock <= 1'b0;
      fail <= 1'b0;
      trial <= 10'b10_0000_0000;
      window_length <= '0;
      window_count <= '0;
      settle <= SETTLE_CYCLES;
      gain <= GAIN_START;
      last_error <= '0;
      last_move <= '0;
      steps_taken <= '0;
    end else begin
      if (settle != '0)
        settle <= settle - 5'd1;

      if (eligible)
        window_length <= window_length + 14'd1;
      if (add_delta)
        window_count <= window_count + 16'(delta_counted);

      case (phase)
        COUNT: begin
          if (counting && window_full && !add_delta)
            phase <= EVALUATE;
        end

        EVALUATE: begin
          if (error_full > 17'sd255)
            error <= 10'sd255;
          else if (error_full < -17'sd255)
            error <= -10'sd255;
          else
            error <= error_full[9:0];
          fast <= window_count >= target;
          above <= error_full > 0;
          slow_beyond <= error_full < -tolerance;
          fast_beyond <= error_full > tolerance;
          in_tolerance <= error_full >= -tolerance && error_full <= tolerance;
          if (state == SEARCH || state == FLOOR)
            phase <= DECIDE;
          else
            phase <= MEASURE;
        end

        // the secant test is registered before it steers the divider, because the error's
        // difference, its size and the test missed the clk cycle together at the slow corner
        MEASURE: begin
          secant <= secant_usable;
          phase <= PREPARE;
        end

        PREPARE: begin
          if (secant) begin
            dividend <= {move_size, 3'b000};
            divisor <= error_change[9:0];
            remainder <= '0;
            quotient <= '0;
            overflow <= 1'b0;
            bits_left <= 5'd19;
            phase <= DIVIDE;
          end else begin
            multiplier <= gain;
            bits_left <= 5'd9;
            phase <= MULTIPLY;
          end
          product <= '0;
          addend <= 17'(error_size);
        end

        DIVIDE: begin
          if (trial_remainder >= 12'(divisor)) begin
            remainder <= 11'(trial_remainder - 12'(divisor));
            quotient <= {quotient[8:0], 1'b1};
          end else begin
            remainder <= trial_remainder[10:0];
            quotient <= {quotient[8:0], 1'b0};
          end
          overflow <= overflow | quotient[9];
          dividend <= dividend << 1;
          bits_left <= bits_left - 5'd1;
          if (bits_left == 5'd1)
            phase <= ADOPT;
        end

        ADOPT: begin
          gain <= gain_measured;
          multiplier <= gain_measured;
          bits_left <= 5'd9;
          phase <= MULTIPLY;
        end

        MULTIPLY: begin
          if (multiplier[0])
            product <= product + addend;
          multiplier <= multiplier >> 1;
          addend <= addend << 1;
          bits_left <= bits_left - 5'd1;
          if (bits_left == 5'd1)
            phase <= SCALE;
        end

        SCALE: begin
          step_held <= step;
          phase <= STEP;
        end

        STEP: begin
          if (error[9])
            code_next <= code_raised[16] ? 16'hFFFF : code_raised[15:0];
          else
            code_next <= code_lowered[16] ? 16'h0000 : code_lowered[15:0];
          phase <= DECIDE;
        end

        default: begin
          phase <= COUNT;
          window_length <= '0;
          window_count <= '0;
          settle <= SETTLE_CYCLES;

          case (state)
            SEARCH: begin
              if (!trial[0]) begin
                code <= {integer_kept | (trial >> 1), 6'd0};
                trial <= trial >> 1;
              end else if (integer_kept == 10'd1023) begin
                // still slow at the top of the dac
                code <= {integer_kept, 6'd0};
                state <= FAILED;
              end else if (integer_kept == 10'd0) begin
                code <= '0;
                state <= FLOOR;
              end else begin
                code <= {integer_kept, FRACTION_HALF};
                state <= PROPORTIONAL;
              end
            end

            FLOOR: begin
              if (above)
                state <= FAILED;
              else begin
                code <= {10'd0, FRACTION_HALF};
                state <= PROPORTIONAL;
              end
            end

            PROPORTIONAL, CHECK, TRACK: begin
              if ((code == 16'hFFFF && slow_beyond) || (code == 16'h0000 && fast_beyond)) begin
                state <= FAILED;
              end else if (state == CHECK && in_tolerance) begin
                state <= TRACK;
                lock <= 1'b1;
                busy <= 1'b0;
              end else begin
                code <= code_next;
                last_error <= error;
                last_move <= 17'($signed({1'b0, code_next}) - $signed({1'b0, code}));
                if (state == PROPORTIONAL) begin
                  steps_taken <= steps_taken + 3'd1;
                  if (steps_taken + 3'd1 == PROPORTIONAL_STEPS)
                    state <= CHECK;
                end
              end
            end

            default: ;
          endcase
        end
      endcase

      if (state == FAILED) begin
        busy <= 1'b0;
        lock <= 1'b0;
        fail <= 1'b1;
      end
    end
  end

endmodule
