`timescale 1ps/1ps

module macgate_ctrl (
  input  logic        clk_ctrl,
  input  logic        rst_n,
  input  logic        clk_rx,
  input  logic [7:0]  rxd,
  input  logic        rd_expect,
  output logic [15:0] word,
  output logic        word_valid,
  input  logic [4:0]  csr_addr,
  input  logic [15:0] csr_wdata,
  input  logic        csr_we,
  output logic [15:0] csr_rdata,
  output logic [9:0]  dac_code,
  output logic [5:0]  vref_code,
  output logic [5:0]  edge_vref_code,
  output logic        edge_select,
  output logic [3:0]  trim,
  output logic        phase_sel,
  output logic        gate_en,
  output logic        odt_en,
  output logic        fll_lock,
  output logic        train_done,
  output logic        cal_fail,
  output logic        burst_timeout
);

  // resets
  logic ctrl_rst_n, rx_rst_n, rx_data_rst_n;
  logic rx_run, fifo_read_rst_n;

  reset_sync ctrl_reset (.clk(clk_ctrl), .rst_n(rst_n), .sync_rst_n(ctrl_rst_n));
  reset_sync rx_reset (.clk(clk_rx), .rst_n(rst_n), .sync_rst_n(rx_rst_n));

  // the receive logic on clk_rx is reset whenever rx_run is low, and released on clk_rx. the
  // fifo's read side is reset with it, so that both pointers start from zero together.
  reset_sync rx_data_reset (.clk(clk_rx), .rst_n(rst_n & rx_run), .sync_rst_n(rx_data_rst_n));

  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n)
      fifo_read_rst_n <= 1'b0;
    else
      fifo_read_rst_n <= rx_run;
  end

  // registers
  logic        start_calibration, start_training, start_retraining;
  logic [15:0] retrain_interval;
  logic        gate_override, gate_force, manual;
  logic [3:0]  burst_words;
  logic [7:0]  check_bits;
  logic [6:0]  prbs_seed;
  logic [15:0] lock_timeout, acquisition_timeout, training_timeout;
  logic [7:0]  settle_cycles;
  logic [4:0]  manual_position;
  logic [5:0]  manual_vref;
  logic        start_scan, scan_cross;

  // receive path
  logic [15:0] rx_word;
  logic        rx_word_valid, rx_word_first, rx_word_last;
  logic [7:0]  preamble_faults;
  logic        read_overflow;
  logic [17:0] read_data;
  logic        read_valid;
  logic        fifo_first, fifo_last;

  deser16 deser (
    .clk(clk_rx), .rst_n(rx_data_rst_n), .rxd(rxd), .burst_words(burst_words),
    .word(rx_word), .word_valid(rx_word_valid), .word_first(rx_word_first), .word_last(rx_word_last),
    .preamble_faults(preamble_faults)
  );

  rx_fifo fifo (
    .write_clk(clk_rx), .write_rst_n(rx_data_rst_n),
    .write_data({rx_word_last, rx_word_first, rx_word}), .write_valid(rx_word_valid),
    .overflow(),
    .read_clk(clk_ctrl), .read_rst_n(fifo_read_rst_n),
    .read_data(read_data), .read_valid(read_valid), .read_overflow(read_overflow)
  );

  assign word = read_data[15:0];
  assign word_valid = read_valid;
  assign fifo_first = read_valid & read_data[16];
  assign fifo_last = read_valid & read_data[17];

  // the deserialiser's fault count lives on clk_rx and is read at register speed only; a
  // count that changes during the read may return one wrong value.
  logic [7:0] faults_meta, faults_sync;

  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n) begin
      faults_meta <= '0;
      faults_sync <= '0;
    end else begin
      faults_meta <= preamble_faults;
      faults_sync <= faults_meta;
    end
  end

  // checker and trainer
  logic [7:0] burst_errors, bits_checked;
  logic       burst_done;
  logic [4:0] train_position, trained_position;
  logic [5:0] train_vref, trained_vref;
  logic       trainer_start, trainer_track, trainer_busy, trainer_done, trainer_fail;
  logic       trainer_fell_back;
  logic       timeout_pulse;

  prbs7 checking (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .seed(prbs_seed), .check_bits(check_bits),
    .word(read_data[15:0]), .word_valid(read_valid), .word_first(fifo_first), .word_last(fifo_last),
    .errors(burst_errors), .bits_checked(bits_checked), .done(burst_done)
  );

  trainer training (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .start(trainer_start), .track(trainer_track),
    .burst_done(burst_done), .burst_errors(burst_errors), .burst_timeout(timeout_pulse),
    .position(train_position), .vref_code(train_vref),
    .busy(trainer_busy), .done(trainer_done), .fail(trainer_fail), .fell_back(trainer_fell_back),
    .trained_position(trained_position), .trained_vref(trained_vref)
  );

  // frequency loop
  logic [15:0] fll_code;
  logic        fll_start, fll_hold, fll_busy, fll_fail;

  fll loop (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .clk_rx(clk_rx), .rx_count_rst_n(rx_rst_n),
    .start(fll_start), .hold(fll_hold),
    .code(fll_code), .busy(fll_busy), .lock(fll_lock), .fail(fll_fail)
  );

  mash2 dac_dither (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .enable(fll_busy | fll_lock), .code(fll_code), .dac_code(dac_code)
  );

  // sequencer
  logic seq_gate_en, between_bursts, calibrating, phase_changed;
  logic retraining, retrain_due;
  logic scan_busy;

  burst_seq sequencer (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n),
    .start_calibration(start_calibration), .start_training(start_training),
    .start_retraining(start_retraining && !scan_busy && !manual),
    .rd_expect(rd_expect), .fll_lock(fll_lock), .fll_fail(fll_fail),
    .word_valid(read_valid), .word_first(fifo_first), .word_last(fifo_last),
    .trainer_busy(trainer_busy), .trainer_done(trainer_done), .trainer_fail(trainer_fail),
    .phase_changed(phase_changed),
    .lock_timeout(lock_timeout), .acquisition_timeout(acquisition_timeout),
    .training_timeout(training_timeout), .settle_cycles(settle_cycles),
    .retrain_interval(retrain_interval),
    .fll_start(fll_start), .fll_hold(fll_hold), .gate_en(seq_gate_en), .rx_run(rx_run),
    .trainer_start(trainer_start), .trainer_track(trainer_track), .between_bursts(between_bursts),
    .burst_timeout(timeout_pulse), .timeout_seen(burst_timeout), .calibrating(calibrating),
    .retraining(retraining), .retrain_due(retrain_due),
    .train_done(train_done), .cal_fail(cal_fail)
  );

  // eye scan around the trained setting, on the trainer's bursts
  logic [4:0]  scan_position, scan_width_start;
  logic [5:0]  scan_vref, scan_width, scan_height_bottom, scan_row_code;
  logic [6:0]  scan_height;
  logic [31:0] scan_row_passing;
  logic        scan_done, scan_fail;

  bist_scan scanning (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n), .start(start_scan), .cross_only(scan_cross),
    .ready(fll_lock && !cal_fail && !calibrating && !retraining),
    .centre_position(trained_position), .centre_vref(trained_vref), .time_limit(training_timeout),
    .burst_done(burst_done), .burst_errors(burst_errors), .burst_timeout(timeout_pulse),
    .position(scan_position), .vref_code(scan_vref),
    .busy(scan_busy), .done(scan_done), .fail(scan_fail),
    .width(scan_width), .width_start(scan_width_start), .height(scan_height), .height_bottom(scan_height_bottom),
    .row_code(scan_row_code), .row_passing(scan_row_passing)
  );

  // a failed calibration releases the bus whatever the override
  assign gate_en = !cal_fail && (gate_override ? gate_force : seq_gate_en);

  // sampling phase and vref, changed between bursts only
  logic [4:0] wanted_position;
  logic [5:0] wanted_vref;

  assign wanted_position = scan_busy ? scan_position : manual ? manual_position : train_position;
  assign wanted_vref = scan_busy ? scan_vref : manual ? manual_vref : train_vref;
  assign phase_changed = between_bursts && wanted_position[4] != phase_sel;

  // while a scan moves the samplers' vref, the edge detector takes the edge path's own input
  // stage, held at the trained code on which the scan is centred, so the scan measures the data
  // eye and not the clock recovery's reach. outside a scan the shared input stage feeds both, so
  // the two stages' offsets never part the edge threshold from the samplers'
  logic [5:0] wanted_edge_vref;

  assign wanted_edge_vref = scan_busy ? trained_vref : manual ? manual_vref : train_vref;

  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n) begin
    if (!ctrl_rst_n) begin
      trim <= '0;
      phase_sel <= 1'b0;
      vref_code <= 6'd32;
      edge_vref_code <= 6'd32;
      edge_select <= 1'b0;
    end else if (between_bursts) begin
      trim <= wanted_position[3:0];
      phase_sel <= wanted_position[4];
      vref_code <= wanted_vref;
      edge_vref_code <= wanted_edge_vref;
      edge_select <= scan_busy;
    end
  end

  csr registers (
    .clk(clk_ctrl), .rst_n(ctrl_rst_n),
    .address(csr_addr), .write_data(csr_wdata), .write_enable(csr_we), .read_data(csr_rdata),
    .start_calibration(start_calibration), .start_training(start_training),
    .start_retraining(start_retraining),
    .odt_en(odt_en), .gate_override(gate_override), .gate_force(gate_force), .manual(manual),
    .burst_words(burst_words), .check_bits(check_bits), .prbs_seed(prbs_seed),
    .lock_timeout(lock_timeout), .acquisition_timeout(acquisition_timeout),
    .training_timeout(training_timeout), .settle_cycles(settle_cycles),
    .manual_position(manual_position), .manual_vref(manual_vref),
    .start_scan(start_scan), .scan_cross(scan_cross), .retrain_interval(retrain_interval),
    .fll_lock(fll_lock), .fll_busy(fll_busy), .fll_fail(fll_fail), .train_done(train_done),
    .cal_fail(cal_fail), .burst_timeout(burst_timeout), .calibrating(calibrating),
    .fifo_overflow(read_overflow), .preamble_faults(faults_sync), .fll_code(fll_code),
    .dac_code(dac_code), .trained_position(trained_position), .trained_vref(trained_vref),
    .trim(trim), .phase_sel(phase_sel), .vref_code(vref_code), .edge_vref_code(edge_vref_code), .edge_select(edge_select),
    .burst_errors(burst_errors), .bits_checked(bits_checked),
    .scan_busy(scan_busy), .scan_done(scan_done), .scan_fail(scan_fail),
    .scan_width(scan_width), .scan_width_start(scan_width_start),
    .scan_height(scan_height), .scan_height_bottom(scan_height_bottom),
    .scan_row_code(scan_row_code), .scan_row_passing(scan_row_passing),
    .retrain_due(retrain_due), .retraining(retraining), .retrain_fell_back(trainer_fell_back)
  );

endmodule
