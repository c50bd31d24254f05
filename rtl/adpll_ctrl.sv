// ADPLL control logic: sequencer, calibration, loop filter and registers on CKR.
`timescale 1ps/1ps

module adpll_ctrl (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [31:0] therm,
  input  logic [11:0] fc_a,
  input  logic [11:0] fc_b,
  output logic        bias_en,
  output logic        en_lb,
  output logic        en_hb,
  output logic        sel,
  output logic [4:0]  coarse,
  output logic [14:0] fine_therm,    // ft14..ft0, ft0 the first cell on
  output logic [3:0]  fine_bin,
  output logic [2:0]  pm1,
  output logic [1:0]  s,
  output logic        restart,
  output logic        ring_en,
  output logic        ring_half,
  output logic        fc_sel,
  output logic        fc_gate,
  output logic        fc_clear,
  output logic [3:0]  dither,
  output logic        lock,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr
);

  // SEQUENCER STATES
  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] BIAS_UP = 4'd1;
  localparam logic [3:0] CAL_LB  = 4'd2;
  localparam logic [3:0] CAL_HB  = 4'd3;
  localparam logic [3:0] TRIM    = 4'd6;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // REGISTERS
  logic        enable, auto_relock, dither_stop, manual, gain_override;
  logic        manual_band;
  logic [4:0]  manual_coarse;
  logic [7:0]  manual_fine;
  logic [9:0]  override_kp, override_ki;
  logic [7:0]  bias_cycles, settle_cycles, acquire_units;
  logic [3:0]  restart_cycles;
  logic [7:0]  dead_floor, error_limit, kdco_expect;
  logic        ratio_request, ratio_request_write;
  logic [31:0] ratio_write_data;

  logic [3:0]  state, state_next;
  logic        band, closing, closing_next, closed, closed_next, lost_event;
  logic [2:0]  cause;
  logic [5:0]  n;
  logic [9:0]  target;

  logic [4:0]  afc_code, code_lb, code_hb, choice_code;
  logic [12:0] error_lb, error_hb, count_lb, count_hb, choice_count;
  logic        dead_lb, dead_hb, choice;
  logic [12:0] ring_long, ring_short, count_low, count_high;
  logic [7:0]  lock_code, predicted;
  logic [9:0]  trim_kp, kp, ki;

  logic [5:0]  ratio;
  logic        ratio_error, ratio_written;

  adpll_regs registers (
    .clk                             (ckr),
    .arst_n                          (reset_n),
    .s_apb_psel                      (psel),
    .s_apb_penable                   (penable),
    .s_apb_pwrite                    (pwrite),
    .s_apb_paddr                     (paddr),
    .s_apb_pwdata                    (pwdata),
    .s_apb_pready                    (pready),
    .s_apb_prdata                    (prdata),
    .s_apb_pslverr                   (pslverr),
    .hwif_out_control_enable         (enable),
    .hwif_out_control_auto_relock    (auto_relock),
    .hwif_out_control_dither_stop    (dither_stop),
    .hwif_out_control_manual         (manual),
    .hwif_out_control_gain_override  (gain_override),
    .hwif_out_ratio_req              (ratio_request),
    .hwif_out_ratio_req_is_wr        (ratio_request_write),
    .hwif_in_ratio_rd_ack            (ratio_request && !ratio_request_write),
    .hwif_in_ratio_wr_ack            (ratio_request && ratio_request_write),
    .hwif_in_ratio_rd_data_n         ({26'd0, ratio}),
    .hwif_out_ratio_wr_data_n        (ratio_write_data),
    .hwif_out_ratio_wr_biten_n       (),
    .hwif_in_ratio_rd_data_error     ({31'd0, ratio_error}),
    .hwif_in_status_state            (state),
    .hwif_in_status_lock             (lock),
    .hwif_in_status_lost_hwset       (lost_event),
    .hwif_in_status_band             (band),
    .hwif_in_status_cause            (cause),
    .hwif_in_cal_lb_code             (code_lb),
    .hwif_in_cal_lb_dead             (dead_lb),
    .hwif_in_cal_lb_error            (error_lb),
    .hwif_in_cal_hb_code             (code_hb),
    .hwif_in_cal_hb_dead             (dead_hb),
    .hwif_in_cal_hb_error            (error_hb),
    .hwif_in_cal_count_count         (choice_count),
    .hwif_in_cal_count_target        (target),
    .hwif_in_ring_count_long_ring    (ring_long),
    .hwif_in_ring_count_short_ring   (ring_short),
    .hwif_in_fine_count_low          (count_low),
    .hwif_in_fine_count_high         (count_high),
    .hwif_in_gains_kp                (kp),
    .hwif_in_gains_ki                (ki),
    .hwif_out_manual_band            (manual_band),
    .hwif_out_manual_coarse          (manual_coarse),
    .hwif_out_manual_fine            (manual_fine),
    .hwif_out_gain_override_kp       (override_kp),
    .hwif_out_gain_override_ki       (override_ki),
    .hwif_out_timing_bias            (bias_cycles),
    .hwif_out_timing_settle          (settle_cycles),
    .hwif_out_timing_restart         (restart_cycles),
    .hwif_out_timing_acquire         (acquire_units),
    .hwif_out_limits_dead_floor      (dead_floor),
    .hwif_out_limits_error_limit     (error_limit),
    .hwif_out_limits_kdco_expect     (kdco_expect),
    .hwif_in_trim_codes_predicted    (predicted),
    .hwif_in_trim_codes_lock_code    (lock_code)
  );

  // RATIO SHADOW
  // A ratio outside 20 to 32 is refused and the old one kept.
  logic [5:0] ratio_new;
  logic       ratio_valid;

  assign ratio_new   = ratio_write_data[5:0];
  assign ratio_valid = ratio_new >= 6'd20 && ratio_new <= 6'd32;

  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      ratio         <= 6'd32;
      ratio_error   <= 1'b0;
      ratio_written <= 1'b0;
    end else begin
      ratio_written <= 1'b0;
      if (ratio_request && ratio_request_write) begin
        if (ratio_valid) begin
          ratio         <= ratio_new;
          ratio_error   <= 1'b0;
          ratio_written <= 1'b1;
        end else begin
          ratio_error <= 1'b1;
        end
      end
    end
  end

  // MANUAL CODES IN USE
  // The register's manual codes are taken over only while no calibration has
  // begun and on the edge on which calibration starts over. Any other change
  // makes the sequencer start over, so the codes never move under a closed
  // loop or an asserted lock.
  logic       begin_cal, manual_changed, take_manual;
  logic       held_manual, held_manual_next, held_band;
  logic [4:0] held_coarse;
  logic [7:0] held_fine, held_fine_next;

  assign take_manual      = begin_cal || state == OFF || state == BIAS_UP;
  assign manual_changed   = manual != held_manual ||
                            (manual && (manual_band != held_band || manual_coarse != held_coarse ||
                                        manual_fine != held_fine));
  assign held_manual_next = take_manual ? manual : held_manual;
  assign held_fine_next   = take_manual ? manual_fine : held_fine;

  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      held_manual <= 1'b0;
      held_band   <= 1'b0;
      held_coarse <= 5'd16;
      held_fine   <= 8'd128;
    end else if (take_manual) begin
      held_manual <= manual;
      held_band   <= manual_band;
      held_coarse <= manual_coarse;
      held_fine   <= manual_fine;
    end
  end

  // SEQUENCER
  logic afc_clear, afc_run, afc_start, afc_band, afc_done, afc_fail_error, afc_fail_dead;
  logic trim_run, trim_start_ring, trim_start_fine, trim_done, trim_fail_kdco, trim_fail_ring;
  logic locked, lost;

  sequencer control (
    .clk             (ckr),
    .rst_n           (reset_n),
    .enable          (enable),
    .manual          (manual),
    .auto_relock     (auto_relock),
    .manual_band     (manual_band),
    .ratio           (ratio),
    .ratio_written   (ratio_written),
    .manual_changed  (manual_changed),
    .bias_cycles     (bias_cycles),
    .settle_cycles   (settle_cycles),
    .restart_cycles  (restart_cycles),
    .acquire_units   (acquire_units),
    .afc_clear       (afc_clear),
    .afc_run         (afc_run),
    .afc_start       (afc_start),
    .afc_band        (afc_band),
    .afc_done        (afc_done),
    .afc_choice      (choice),
    .afc_fail_error  (afc_fail_error),
    .afc_fail_dead   (afc_fail_dead),
    .trim_run        (trim_run),
    .trim_start_ring (trim_start_ring),
    .trim_start_fine (trim_start_fine),
    .trim_done       (trim_done),
    .trim_fail_kdco  (trim_fail_kdco),
    .trim_fail_ring  (trim_fail_ring),
    .locked          (locked),
    .lost            (lost),
    .state           (state),
    .state_next      (state_next),
    .begin_cal       (begin_cal),
    .n               (n),
    .band            (band),
    .bias_en         (bias_en),
    .en_lb           (en_lb),
    .en_hb           (en_hb),
    .sel             (sel),
    .restart         (restart),
    .closing         (closing),
    .closing_next    (closing_next),
    .closed          (closed),
    .closed_next     (closed_next),
    .lock            (lock),
    .lost_event      (lost_event),
    .cause           (cause)
  );

  assign target = {n, 4'd0};

  // DIVIDER LOADS
  // Every count runs the prescaler in /4, so S stays 0 until the closing
  // restart.
  logic [3:0] program_count;

  assign program_count = {2'd0, n[5:2]};
  assign pm1           = 3'(program_count - 4'd1);
  assign s             = (closing || closed) ? n[1:0] : 2'd0;

  // COUNTS
  logic [12:0] count;
  logic        afc_gate, afc_clear_count, afc_counting;
  logic        trim_gate, trim_clear_count, trim_counting, trim_ring;
  logic [7:0]  trim_fine, trim_fine_next, lock_code_next;

  assign count = {1'b0, fc_a} + {1'b0, fc_b};

  afc search (
    .clk          (ckr),
    .rst_n        (reset_n),
    .clear        (afc_clear),
    .run          (afc_run),
    .start        (afc_start),
    .band         (afc_band),
    .target       (target),
    .count        (count),
    .dead_floor   (dead_floor),
    .error_limit  (error_limit),
    .code         (afc_code),
    .fc_gate      (afc_gate),
    .fc_clear     (afc_clear_count),
    .counting     (afc_counting),
    .done         (afc_done),
    .code_lb      (code_lb),
    .code_hb      (code_hb),
    .error_lb     (error_lb),
    .error_hb     (error_hb),
    .count_lb     (count_lb),
    .count_hb     (count_hb),
    .dead_lb      (dead_lb),
    .dead_hb      (dead_hb),
    .choice       (choice),
    .choice_code  (choice_code),
    .choice_count (choice_count),
    .fail_error   (afc_fail_error),
    .fail_dead    (afc_fail_dead)
  );

  trim gain (
    .clk            (ckr),
    .rst_n          (reset_n),
    .run            (trim_run),
    .start_ring     (trim_start_ring),
    .start_fine     (trim_start_fine),
    .n              (n),
    .count          (count),
    .cal_count      (choice_count),
    .manual         (held_manual),
    .manual_fine    (held_fine),
    .kdco_expect    (kdco_expect),
    .ring_en        (trim_ring),
    .ring_half      (ring_half),
    .fc_gate        (trim_gate),
    .fc_clear       (trim_clear_count),
    .counting       (trim_counting),
    .fine_code      (trim_fine),
    .fine_code_next (trim_fine_next),
    .done           (trim_done),
    .ring_long      (ring_long),
    .ring_short     (ring_short),
    .count_low      (count_low),
    .count_high     (count_high),
    .predicted      (predicted),
    .lock_code      (lock_code),
    .lock_code_next (lock_code_next),
    .kp             (trim_kp),
    .fail_kdco      (trim_fail_kdco),
    .fail_ring      (trim_fail_ring)
  );

  // The run flags change on the same edge as the DCO enables and codes, so an
  // aborted count closes its gate before its source changes. fcount is parked
  // on the stopped ring whenever no count runs.
  assign fc_gate  = (afc_run && afc_gate) || (trim_run && trim_gate);
  assign fc_clear = (afc_run && afc_clear_count) || (trim_run && trim_clear_count);
  assign fc_sel   = !((afc_run && afc_counting) || (trim_run && trim_counting));
  assign ring_en  = trim_run && trim_ring;

  // LOOP
  logic [7:0]        loop_fine, loop_fine_next, preset, preset_next;
  logic signed [9:0] err_fine;

  assign kp     = gain_override ? override_kp : trim_kp;
  assign ki     = gain_override ? override_ki : trim_kp;   // Ki = Kp/64
  assign preset      = held_manual ? held_fine : lock_code;
  assign preset_next = held_manual_next ? held_fine_next : lock_code_next;

  loop_filter filter (
    .clk         (ckr),
    .rst_n       (reset_n),
    .therm       (therm),
    .kp          (kp),
    .ki          (ki),
    .load        (!closed),
    .preset_fine (preset),
    .dither_stop (dither_stop || !closed),
    .fine        (loop_fine),
    .fine_next   (loop_fine_next),
    .dither      (dither),
    .err         (),
    .err_fine    (err_fine),
    .ones        (),
    .sat         ()
  );

  lock_detect detector (
    .clk      (ckr),
    .rst_n    (reset_n),
    .active   (closed),
    .err_fine (err_fine),
    .fine     (loop_fine),
    .locked   (locked),
    .lost     (lost)
  );

  // DCO CODES
  // The fine code is chosen from the values that its sources take on the
  // coming edge and split into the DAC's lines ahead of one bank of flops, so
  // every line moves on the same edge and the loop keeps its two cycles.
  logic [7:0]  fine_next;
  logic [14:0] fine_therm_next;
  logic [3:0]  fine_bin_next;

  always_comb begin
    if (state == CAL_LB || state == CAL_HB)
      coarse = afc_code;
    else
      coarse = held_manual ? held_coarse : choice_code;

    if (closed_next)
      fine_next = loop_fine_next;
    else if (closing_next)
      fine_next = preset_next;
    else if (state_next == TRIM)
      fine_next = trim_fine_next;
    else
      fine_next = 8'd128;
  end

  fine_decode split (
    .code   (fine_next),
    .therm  (fine_therm_next),
    .binary (fine_bin_next)
  );

  always_ff @(posedge ckr or negedge reset_n) begin
    if (!reset_n) begin
      fine_therm <= 15'h00FF;   // fine 128
      fine_bin   <= 4'd0;
    end else begin
      fine_therm <= fine_therm_next;
      fine_bin   <= fine_bin_next;
    end
  end

endmodule
