`timescale 1ps/1ps

module csr (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  address,
  input  logic [15:0] write_data,
  input  logic        write_enable,
  output logic [15:0] read_data,

  output logic        start_calibration,
  output logic        start_training,
  output logic        start_retraining,
  output logic        odt_en,
  output logic        gate_override,
  output logic        gate_force,
  output logic        manual,
  output logic [3:0]  burst_words,
  output logic [7:0]  check_bits,
  output logic [6:0]  prbs_seed,
  output logic [15:0] lock_timeout,
  output logic [15:0] acquisition_timeout,
  output logic [15:0] training_timeout,
  output logic [7:0]  settle_cycles,
  output logic [4:0]  manual_position,
  output logic [5:0]  manual_vref,
  output logic        start_scan,
  output logic        scan_cross,
  output logic [15:0] retrain_interval,

  input  logic        fll_lock,
  input  logic        fll_busy,
  input  logic        fll_fail,
  input  logic        train_done,
  input  logic        cal_fail,
  input  logic        burst_timeout,
  input  logic        calibrating,
  input  logic        fifo_overflow,
  input  logic [7:0]  preamble_faults,
  input  logic [15:0] fll_code,
  input  logic [9:0]  dac_code,
  input  logic [4:0]  trained_position,
  input  logic [5:0]  trained_vref,
  input  logic [3:0]  trim,
  input  logic        phase_sel,
  input  logic [5:0]  vref_code,
  input  logic [5:0]  edge_vref_code,
  input  logic        edge_select,
  input  logic [7:0]  burst_errors,
  input  logic [7:0]  bits_checked,
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic        scan_fail,
  input  logic [5:0]  scan_width,
  input  logic [4:0]  scan_width_start,
  input  logic [6:0]  scan_height,
  input  logic [5:0]  scan_height_bottom,
  input  logic [5:0]  scan_row_code,
  input  logic [31:0] scan_row_passing,
  input  logic        retrain_due,
  input  logic        retraining,
  input  logic        retrain_fell_back
);

  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] STATUS = 5'h01;
  localparam logic [4:0] FLL_CODE = 5'h02;
  localparam logic [4:0] DAC_CODE = 5'h03;
  localparam logic [4:0] TRAINED = 5'h04;
  localparam logic [4:0] APPLIED = 5'h05;
  localparam logic [4:0] BURST_WORDS = 5'h06;
  localparam logic [4:0] CHECK_BITS = 5'h07;
  localparam logic [4:0] PRBS_SEED = 5'h08;
  localparam logic [4:0] LOCK_TIMEOUT = 5'h09;
  localparam logic [4:0] ACQUISITION_TIMEOUT = 5'h0A;
  localparam logic [4:0] TRAINING_TIMEOUT = 5'h0B;
  localparam logic [4:0] SETTLE_CYCLES = 5'h0C;
  localparam logic [4:0] BURST_ERRORS = 5'h0D;
  localparam logic [4:0] MANUAL = 5'h0E;
  localparam logic [4:0] SCAN = 5'h0F;
  localparam logic [4:0] SCAN_EYE = 5'h10;
  localparam logic [4:0] SCAN_EDGES = 5'h11;
  localparam logic [4:0] SCAN_ROW = 5'h12;
  localparam logic [4:0] SCAN_ROW_LOW = 5'h13;
  localparam logic [4:0] SCAN_ROW_HIGH = 5'h14;
  localparam logic [4:0] RETRAIN_INTERVAL = 5'h15;
  localparam logic [4:0] RETRAIN = 5'h16;
  localparam logic [4:0] EDGE_VREF = 5'h17;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_calibration <= 1'b0;
      start_training <= 1'b0;
      start_retraining <= 1'b0;
      odt_en <= 1'b1;
      gate_override <= 1'b0;
      gate_force <= 1'b0;
      manual <= 1'b0;
      burst_words <= 4'd8;
      check_bits <= 8'd127;
      prbs_seed <= 7'h7F;
      lock_timeout <= 16'h1000;
      acquisition_timeout <= 16'd128;
      training_timeout <= 16'h1000;
      settle_cycles <= 8'd16;
      manual_position <= '0;
      manual_vref <= 6'd32;
      start_scan <= 1'b0;
      scan_cross <= 1'b0;
      retrain_interval <= '0;
    end else begin
      start_calibration <= 1'b0;
      start_training <= 1'b0;
      start_retraining <= 1'b0;
      start_scan <= 1'b0;
      if (write_enable) begin
        case (address)
          CONTROL: begin
            start_calibration <= write_data[0];
            start_training <= write_data[1];
            odt_en <= write_data[2];
            gate_override <= write_data[3];
            gate_force <= write_data[4];
            manual <= write_data[5];
            start_retraining <= write_data[6];
          end
          BURST_WORDS:         burst_words <= write_data[3:0];
          CHECK_BITS:          check_bits <= write_data[7:0];
          PRBS_SEED:           prbs_seed <= write_data[6:0];
          LOCK_TIMEOUT:        lock_timeout <= write_data;
          ACQUISITION_TIMEOUT: acquisition_timeout <= write_data;
          TRAINING_TIMEOUT:    training_timeout <= write_data;
          SETTLE_CYCLES:       settle_cycles <= write_data[7:0];
          RETRAIN_INTERVAL:    retrain_interval <= write_data;
          MANUAL: begin
            manual_position <= write_data[4:0];
            manual_vref <= write_data[13:8];
          end
          SCAN: begin
            start_scan <= write_data[0];
            scan_cross <= write_data[1];
          end
          default: ;
        endcase
      end
    end
  end

  // reads, one cycle after the address
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        CONTROL:             read_data <= {10'd0, manual, gate_force, gate_override, odt_en, 2'b00};
        STATUS:              read_data <= {preamble_faults, fifo_overflow, calibrating, burst_timeout, cal_fail,
                                           train_done, fll_fail, fll_busy, fll_lock};
        FLL_CODE:            read_data <= fll_code;
        DAC_CODE:            read_data <= {6'd0, dac_code};
        TRAINED:             read_data <= {2'd0, trained_vref, 3'd0, trained_position};
        APPLIED:             read_data <= {2'd0, vref_code, 3'd0, phase_sel, trim};
        BURST_WORDS:         read_data <= {12'd0, burst_words};
        CHECK_BITS:          read_data <= {8'd0, check_bits};
        PRBS_SEED:           read_data <= {9'd0, prbs_seed};
        LOCK_TIMEOUT:        read_data <= lock_timeout;
        ACQUISITION_TIMEOUT: read_data <= acquisition_timeout;
        TRAINING_TIMEOUT:    read_data <= training_timeout;
        SETTLE_CYCLES:       read_data <= {8'd0, settle_cycles};
        BURST_ERRORS:        read_data <= {bits_checked, burst_errors};
        MANUAL:              read_data <= {2'd0, manual_vref, 3'd0, manual_position};
        SCAN:                read_data <= {5'd0, scan_fail, scan_done, scan_busy, 6'd0, scan_cross, 1'b0};
        SCAN_EYE:            read_data <= {1'b0, scan_height, 2'd0, scan_width};
        SCAN_EDGES:          read_data <= {2'd0, scan_height_bottom, 3'd0, scan_width_start};
        SCAN_ROW:            read_data <= {10'd0, scan_row_code};
        SCAN_ROW_LOW:        read_data <= scan_row_passing[15:0];
        SCAN_ROW_HIGH:       read_data <= scan_row_passing[31:16];
        RETRAIN_INTERVAL:    read_data <= retrain_interval;
        RETRAIN:             read_data <= {13'd0, retrain_fell_back, retraining, retrain_due};
        EDGE_VREF:           read_data <= {7'd0, edge_select, 2'd0, edge_vref_code};
        default:             read_data <= '0;
      endcase
    end
  end

endmodule
