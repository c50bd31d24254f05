// Power-up, calibration and lock sequence of the ADPLL.
`timescale 1ps/1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       manual,
  input  logic       auto_relock,
  input  logic       manual_band,
  input  logic [5:0] ratio,          // shadow of the ratio register
  input  logic       ratio_written,  // a valid ratio was written
  input  logic       manual_changed, // manual codes differ from those in use
  input  logic [7:0] bias_cycles,
  input  logic [7:0] settle_cycles,
  input  logic [3:0] restart_cycles,
  input  logic [7:0] acquire_units,  // 64 cycles each

  output logic       afc_clear,
  output logic       afc_run,
  output logic       afc_start,
  output logic       afc_band,
  input  logic       afc_done,
  input  logic       afc_choice,
  input  logic       afc_fail_error,
  input  logic       afc_fail_dead,

  output logic       trim_run,
  output logic       trim_start_ring,
  output logic       trim_start_fine,
  input  logic       trim_done,
  input  logic       trim_fail_kdco,
  input  logic       trim_fail_ring,

  input  logic       locked,
  input  logic       lost,

  output logic [3:0] state,
  output logic [3:0] state_next,
  output logic       begin_cal,      // calibration starts over on this edge
  output logic [5:0] n,              // ratio latched at calibration start
  output logic       band,           // band chosen
  output logic       bias_en,
  output logic       en_lb,
  output logic       en_hb,
  output logic       sel,
  output logic       restart,
  output logic       closing,        // real S loaded, loop filter preset
  output logic       closing_next,
  output logic       closed,
  output logic       closed_next,
  output logic       lock,
  output logic       lost_event,
  output logic [2:0] cause
);

  // STATES
  localparam logic [3:0] OFF      = 4'd0;
  localparam logic [3:0] BIAS_UP  = 4'd1;
  localparam logic [3:0] CAL_LB   = 4'd2;
  localparam logic [3:0] CAL_HB   = 4'd3;
  localparam logic [3:0] SELECT   = 4'd4;
  localparam logic [3:0] TDC_CAL  = 4'd5;
  localparam logic [3:0] TRIM     = 4'd6;
  localparam logic [3:0] ACQUIRE  = 4'd7;
  localparam logic [3:0] LOCKED   = 4'd8;
  localparam logic [3:0] LOST     = 4'd9;
  localparam logic [3:0] CAL_FAIL = 4'd10;

  // CAL_FAIL causes
  localparam logic [2:0] FAIL_ERROR = 3'd1;
  localparam logic [2:0] FAIL_DEAD  = 3'd2;
  localparam logic [2:0] FAIL_KDCO  = 3'd3;
  localparam logic [2:0] FAIL_RING  = 3'd4;

  logic [3:0]  next;
  logic [13:0] timer, timer_next;
  logic        waiting, waiting_next;   // settling before a search
  logic        started, started_next;   // search under way
  logic [2:0]  cause_next;
  logic        band_next;
  logic        start_search, start_ring, start_fine, calibrate;
  logic [4:0]  restart_length;
  logic        restart_over;

  assign restart_length = restart_cycles == 0 ? 5'd1 : {1'b0, restart_cycles};
  assign restart_over   = timer + 1 >= 14'(restart_length);

  // NEXT STATE
  always_comb begin
    next         = state;
    timer_next   = timer + 14'd1;
    waiting_next = waiting;
    started_next = started;
    cause_next   = cause;
    band_next    = band;
    start_search = 1'b0;
    start_ring   = 1'b0;
    start_fine   = 1'b0;
    calibrate    = 1'b0;
    begin_cal    = 1'b0;

    case (state)
      OFF: begin
        timer_next = '0;
        if (enable)
          next = BIAS_UP;
      end

      BIAS_UP: begin
        if (timer + 1 >= 14'(bias_cycles))
          calibrate = 1'b1;
      end

      CAL_LB, CAL_HB: begin
        if (!started) begin
          if (!waiting || timer + 1 >= 14'(settle_cycles)) begin
            start_search = 1'b1;
            started_next = 1'b1;
          end
        end else if (afc_done) begin
          timer_next = '0;
          if (state == CAL_LB) begin
            next         = CAL_HB;
            waiting_next = 1'b1;
            started_next = 1'b0;
          end else if (afc_fail_dead) begin
            next       = CAL_FAIL;
            cause_next = FAIL_DEAD;
          end else if (afc_fail_error) begin
            next       = CAL_FAIL;
            cause_next = FAIL_ERROR;
          end else begin
            next      = SELECT;
            band_next = afc_choice;
          end
        end
      end

      SELECT: begin
        if (timer + 1 >= 14'(settle_cycles)) begin
          next       = TDC_CAL;
          start_ring = 1'b1;
        end
      end

      TDC_CAL: begin
        if (trim_done) begin
          next       = TRIM;
          start_fine = 1'b1;
        end
      end

      TRIM: begin
        timer_next = '0;
        if (trim_done) begin
          if (trim_fail_kdco) begin
            next       = CAL_FAIL;
            cause_next = FAIL_KDCO;
          end else if (trim_fail_ring) begin
            next       = CAL_FAIL;
            cause_next = FAIL_RING;
          end else begin
            next = ACQUIRE;
          end
        end
      end

      ACQUIRE: begin
        if (locked)
          next = LOCKED;
        else if (timer + 1 >= {acquire_units, 6'd0})
          next = LOST;
      end

      LOCKED: begin
        timer_next = '0;
        if (lost)
          next = LOST;
      end

      LOST: begin
        timer_next = '0;
        if (auto_relock)
          calibrate = 1'b1;
        else if (locked && !lost)
          next = LOCKED;
      end

      CAL_FAIL: timer_next = '0;

      default: next = OFF;
    endcase

    // Calibration starts over from the low band, or from SELECT with the
    // manual codes, and the ratio is latched here. New manual codes take the
    // same path, so lock falls on the edge on which the codes move.
    if (calibrate || ((ratio_written || manual_changed) && state != OFF && state != BIAS_UP)) begin
      begin_cal    = 1'b1;
      timer_next   = '0;
      cause_next   = '0;
      waiting_next = !en_lb;
      started_next = 1'b0;
      if (manual) begin
        next      = SELECT;
        band_next = manual_band;
      end else begin
        next = CAL_LB;
      end
    end
    if (!enable) begin
      next       = OFF;
      timer_next = '0;
      cause_next = '0;
    end
  end

  // STATE AND REGISTERED CONTROLS
  // Every control leaves a flop, so a state change never glitches restart,
  // an enable or the band select.
  logic chosen_on;

  assign state_next = next;

  always_comb begin
    chosen_on    = next >= SELECT && next <= LOST;
    closing_next = next == ACQUIRE && (state != ACQUIRE || !restart_over);
    closed_next  = (next == ACQUIRE && !closing_next) || next == LOCKED || next == LOST;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= OFF;
      timer           <= '0;
      waiting         <= 1'b0;
      started         <= 1'b0;
      cause           <= '0;
      band            <= 1'b0;
      n               <= 6'd32;
      bias_en         <= 1'b0;
      en_lb           <= 1'b0;
      en_hb           <= 1'b0;
      sel             <= 1'b0;
      restart         <= 1'b1;
      closing         <= 1'b0;
      closed          <= 1'b0;
      lock            <= 1'b0;
      lost_event      <= 1'b0;
      afc_clear       <= 1'b0;
      afc_run         <= 1'b0;
      afc_start       <= 1'b0;
      afc_band        <= 1'b0;
      trim_run        <= 1'b0;
      trim_start_ring <= 1'b0;
      trim_start_fine <= 1'b0;
    end else begin
      state   <= next;
      timer   <= next != state ? '0 : timer_next;
      waiting <= waiting_next;
      started <= started_next;
      cause   <= cause_next;
      band    <= band_next;
      if (begin_cal)
        n <= ratio;

      bias_en    <= next != OFF;
      en_lb      <= next == BIAS_UP || next == CAL_LB ||
                    (!band_next && chosen_on);
      en_hb      <= next == CAL_HB ||
                    (band_next && chosen_on);
      sel        <= next == CAL_HB ||
                    (band_next && chosen_on);
      restart    <= !closed_next;
      closing    <= closing_next;
      closed     <= closed_next;
      lock       <= next == LOCKED;
      lost_event <= next == LOST && state != LOST;

      afc_clear       <= begin_cal;
      afc_run         <= (next == CAL_LB || next == CAL_HB) && !begin_cal;
      trim_run        <= next == TDC_CAL || next == TRIM;
      afc_start       <= start_search;
      afc_band        <= state == CAL_HB;
      trim_start_ring <= start_ring;
      trim_start_fine <= start_fine;
    end
  end

endmodule
