`timescale 1ps/1ps

module burst_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_calibration,
  input  logic        start_training,
  input  logic        start_retraining,
  input  logic        rd_expect,
  input  logic        fll_lock,
  input  logic        fll_fail,
  input  logic        word_valid,
  input  logic        word_first,
  input  logic        word_last,
  input  logic        trainer_busy,
  input  logic        trainer_done,
  input  logic        trainer_fail,
  input  logic        phase_changed,
  input  logic [15:0] lock_timeout,
  input  logic [15:0] acquisition_timeout,
  input  logic [15:0] training_timeout,
  input  logic [7:0]  settle_cycles,
  input  logic [15:0] retrain_interval,
  output logic        fll_start,
  output logic        fll_hold,
  output logic        gate_en,
  output logic        rx_run,
  output logic        trainer_start,
  output logic        trainer_track,
  output logic        between_bursts,
  output logic        burst_timeout,
  output logic        timeout_seen,
  output logic        calibrating,
  output logic        retraining,
  output logic        retrain_due,
  output logic        train_done,
  output logic        cal_fail
);

  typedef enum logic [1:0] {IDLE, ARMED, RECEIVING, DONE} burst_state_t;
  typedef enum logic [2:0] {CAL_IDLE, CAL_LOCK, CAL_TRAIN_START, CAL_TRAIN, CAL_DONE, CAL_FAIL,
                            CAL_RETRAIN_START, CAL_RETRAIN} cal_state_t;

  burst_state_t burst_state;
  cal_state_t   cal_state;

  // calibration: fll lock, then the trainer, each against its own time-out
  logic [19:0] lock_timer;
  logic [9:0]  training_cycles;
  logic [15:0] training_blocks;
  logic        lock_expired, training_expired;
  logic        retrain_waiting;

  // the training timer counts blocks of 1024 cycles, the time-out's unit, apart from the cycles
  // within a block, because one 26-bit increment missed the clk cycle at the slow corner
  assign lock_expired = lock_timer >= {lock_timeout, 4'd0};
  assign training_expired = training_blocks >= training_timeout;

  // once trained, the same timer counts the retraining interval; the flag holds until a retrain
  // starts, the interval is written 0 or calibration leaves the trained state
  logic due_held;

  assign retrain_due = cal_state == CAL_DONE && retrain_interval != '0
                       && (training_blocks >= retrain_interval || due_held);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      due_held <= 1'b0;
    else
      due_held <= retrain_due;
  end

  // a waiting retrain starts once the bus has been idle for a few cycles, after the checker has
  // judged the last burst
  logic [1:0] idle_cycles;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      idle_cycles <= '0;
    else if (!between_bursts)
      idle_cycles <= '0;
    else if (idle_cycles != 2'd3)
      idle_cycles <= idle_cycles + 2'd1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_state <= CAL_IDLE;
      fll_start <= 1'b0;
      trainer_start <= 1'b0;
      trainer_track <= 1'b0;
      lock_timer <= '0;
      training_cycles <= '0;
      training_blocks <= '0;
      train_done <= 1'b0;
      cal_fail <= 1'b0;
      retrain_waiting <= 1'b0;
    end else begin
      fll_start <= 1'b0;
      trainer_start <= 1'b0;
      trainer_track <= 1'b0;

      if (start_calibration || start_training) begin
        cal_state <= CAL_LOCK;
        fll_start <= start_calibration;
        lock_timer <= '0;
        train_done <= 1'b0;
        cal_fail <= 1'b0;
        retrain_waiting <= 1'b0;
      end else begin
        case (cal_state)
          CAL_LOCK: begin
            lock_timer <= lock_timer + 20'd1;
            // the loop's flags from its last run stay for the cycle after fll_start
            if (!fll_start && (fll_fail || lock_expired)) begin
              cal_state <= CAL_FAIL;
            end else if (!fll_start && fll_lock) begin
              cal_state <= CAL_TRAIN_START;
              trainer_start <= 1'b1;
              training_cycles <= '0;
              training_blocks <= '0;
            end
          end

          // the trainer's flags are levels from its last run until busy rises
          CAL_TRAIN_START, CAL_TRAIN, CAL_RETRAIN_START, CAL_RETRAIN: begin
            training_cycles <= training_cycles + 10'd1;
            if (training_cycles == 10'd1023)
              training_blocks <= training_blocks + 16'd1;
            if (fll_fail || training_expired)
              cal_state <= CAL_FAIL;
            else if (cal_state == CAL_TRAIN_START && trainer_busy)
              cal_state <= CAL_TRAIN;
            else if (cal_state == CAL_RETRAIN_START && trainer_busy)
              cal_state <= CAL_RETRAIN;
            else if ((cal_state == CAL_TRAIN || cal_state == CAL_RETRAIN) && trainer_fail)
              cal_state <= CAL_FAIL;
            else if ((cal_state == CAL_TRAIN || cal_state == CAL_RETRAIN) && trainer_done) begin
              cal_state <= CAL_DONE;
              train_done <= 1'b1;
              training_cycles <= '0;
              training_blocks <= '0;
            end
          end

          CAL_DONE: begin
            training_cycles <= training_cycles + 10'd1;
            if (training_cycles == 10'd1023 && training_blocks != '1)
              training_blocks <= training_blocks + 16'd1;
            if (fll_fail) begin
              cal_state <= CAL_FAIL;
            end else if ((start_retraining || retrain_waiting) && idle_cycles == 2'd3) begin
              cal_state <= CAL_RETRAIN_START;
              retrain_waiting <= 1'b0;
              trainer_track <= 1'b1;
              training_cycles <= '0;
              training_blocks <= '0;
            end else if (start_retraining) begin
              // a start during a burst waits for its end, so that burst is never judged as a
              // tracking read
              retrain_waiting <= 1'b1;
            end
          end

          default: ;
        endcase

        if (cal_state == CAL_FAIL)
          cal_fail <= 1'b1;
      end
    end
  end

  assign calibrating = cal_state == CAL_LOCK || cal_state == CAL_TRAIN_START || cal_state == CAL_TRAIN;
  assign retraining = cal_state == CAL_RETRAIN_START || cal_state == CAL_RETRAIN;

  // clk_rx settles after a phase_sel change before the receive logic runs again
  logic [7:0] settle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      settle <= '0;
    else if (phase_changed)
      settle <= settle_cycles;
    else if (settle != '0)
      settle <= settle - 8'd1;
  end

  // bursts are taken only with the loop locked and no calibration failed
  logic ready, expect_last, expect_rise, pending;
  logic [15:0] burst_timer;
  logic        burst_expired;

  assign ready = fll_lock && cal_state != CAL_FAIL;
  assign expect_rise = rd_expect && !expect_last;
  assign burst_expired = burst_timer >= acquisition_timeout;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      burst_state <= IDLE;
      expect_last <= 1'b0;
      pending <= 1'b0;
      burst_timer <= '0;
      burst_timeout <= 1'b0;
      timeout_seen <= 1'b0;
    end else begin
      expect_last <= rd_expect;
      burst_timeout <= 1'b0;

      if (start_calibration || start_training)
        timeout_seen <= 1'b0;

      if (!ready) begin
        burst_state <= IDLE;
        pending <= 1'b0;
      end else begin
        case (burst_state)
          IDLE: begin
            if (expect_rise || pending) begin
              burst_state <= ARMED;
              pending <= 1'b0;
              burst_timer <= '0;
            end
          end

          ARMED: begin
            pending <= pending | expect_rise;
            burst_timer <= burst_timer + 16'd1;
            if (word_valid && word_first && word_last) begin
              burst_state <= DONE;
            end else if (word_valid && word_first) begin
              burst_state <= RECEIVING;
              burst_timer <= '0;
            end else if (burst_expired) begin
              burst_state <= DONE;
              burst_timeout <= 1'b1;
              timeout_seen <= 1'b1;
            end
          end

          // the same count bounds a burst whose last word never comes
          RECEIVING: begin
            pending <= pending | expect_rise;
            burst_timer <= burst_timer + 16'd1;
            if (word_valid && word_last) begin
              burst_state <= DONE;
            end else if (burst_expired) begin
              burst_state <= DONE;
              burst_timeout <= 1'b1;
              timeout_seen <= 1'b1;
            end
          end

          default: begin
            pending <= pending | expect_rise;
            burst_state <= IDLE;
          end
        endcase
      end
    end
  end

  // outputs from flops, so that the analog side and the fll see no glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fll_hold <= 1'b0;
      gate_en <= 1'b0;
      rx_run <= 1'b0;
    end else begin
      fll_hold <= (ready && ((burst_state == ARMED || burst_state == RECEIVING) || expect_rise || pending)) || settle != '0;
      gate_en <= ready && ((burst_state == ARMED || burst_state == RECEIVING) || (burst_state == IDLE && (expect_rise || pending)));
      rx_run <= ready && settle == '0 && !phase_changed;
    end
  end

  assign between_bursts = burst_state == IDLE && !gate_en && !expect_rise && !pending;

endmodule
