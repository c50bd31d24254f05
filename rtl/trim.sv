// Loop gain trim from TDC ring counts and fine-code counts of the chosen DCO.
`timescale 1ps/1ps

module trim #(
  parameter int GAIN_Q16         = 2753,  // loop gain G = 0.042
  parameter int LINE_TO_RING_Q8  = 287,   // TDC line stage over ring stage, 1.12
  parameter int KDCO_NOMINAL_KHZ = 1250   // fine gain for the lock code prediction
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,           // low stops a count or computation
  input  logic        start_ring,    // count the TDC ring at 32 and 16 stages
  input  logic        start_fine,    // count at two fine codes, then compute
  input  logic [5:0]  n,
  input  logic [12:0] count,         // fcount sum of both phases
  input  logic [12:0] cal_count,     // chosen code at fine 128, 32-cycle gate
  input  logic        manual,        // centre on manual_fine instead
  input  logic [7:0]  manual_fine,
  input  logic [7:0]  kdco_expect,   // 2^-10 of the 192-cycle target
  output logic        ring_en,
  output logic        ring_half,
  output logic        fc_gate,
  output logic        fc_clear,
  output logic        counting,      // fcount on the prescaler
  output logic [7:0]  fine_code,
  output logic [7:0]  fine_code_next,
  output logic        done,

  output logic [12:0] ring_long,
  output logic [12:0] ring_short,
  output logic [12:0] count_low,
  output logic [12:0] count_high,
  output logic [7:0]  predicted,     // centre of the fine counts
  output logic [7:0]  lock_code,
  output logic [7:0]  lock_code_next,
  output logic [9:0]  kp,            // 2^-10 fine LSB per unit of error
  output logic        fail_kdco,
  output logic        fail_ring
);

  localparam int RING_GATE   = 32;
  localparam int FINE_GATE   = 192;
  localparam int DIVIDE_BITS = 12;
  localparam int FRACTION    = 8;       // extra bits of the ring quotient
  localparam int RATIO_BITS  = 28;
  localparam int GAIN_BITS   = 36;      // scaled N times (short - long)
  localparam int FEED_BITS   = GAIN_BITS + FRACTION;

  // 6144 G times the line-to-ring ratio, in 2^-8
  localparam longint SCALE_Q8 = (longint'(GAIN_Q16) * 6144 * LINE_TO_RING_Q8) >>> 16;
  localparam logic [16:0] GAIN_SCALE = 17'(SCALE_Q8);

  localparam logic [7:0] CENTRE = 8'd128;
  localparam int         SPAN   = 128;

  // LOCK CODE PREDICTION
  // The chosen code's count at fine 128 is off the target by whole counts of
  // 6.25 MHz, which the nominal fine gain turns into codes (5 at 1.25 MHz/LSB).
  // 1.25 MHz/LSB lies in the 1.0 to 1.3 MHz/LSB that the dco bench measured on
  // the first cut, and the loop bench fits 1.256 at tt. The prediction is
  // clamped to 64 to 191, so both fine counts stay inside the DAC and always
  // span 128 codes. Manual codes skip the search, so the counts are centred
  // on the manual fine code instead.
  localparam int CODES_PER_COUNT_Q4 = (6250 * 16 + KDCO_NOMINAL_KHZ / 2) / KDCO_NOMINAL_KHZ;

  logic signed [13:0] count_error;     // target - count at fine 128
  logic signed [22:0] shift_q4;
  logic signed [22:0] guess, wanted;
  logic [7:0]         centre, centre_next, low_code, high_code;

  assign count_error = $signed({4'd0, n, 4'd0}) - $signed({1'b0, cal_count});
  assign shift_q4    = 23'(count_error) * 23'(CODES_PER_COUNT_Q4);
  assign guess       = 23'sd128 + ((shift_q4 + 23'sd8) >>> 4);
  assign wanted      = manual ? 23'(manual_fine) : guess;
  assign low_code    = centre - 8'd64;
  assign high_code   = centre + 8'd64;
  assign predicted   = centre;

  assign centre_next = !(run && start_fine) ? centre :
                       wanted < 64 ? 8'd64 : wanted > 191 ? 8'd191 : 8'(wanted);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      centre <= CENTRE;
    else
      centre <= centre_next;
  end

  typedef enum logic [2:0] {
    COUNTS = 3'b001,
    DIVIDE = 3'b010,
    FINISH = 3'b100
  } phase_t;

  phase_t     phase;
  logic [3:0] cycle;               // of the division
  logic       second, second_next; // second count of a pair
  logic       ring_mode;
  logic       idle, settling, gating, read_last, waiting;

  assign waiting = idle && phase == COUNTS;

  // COUNT SEQUENCE
  count_sequence #(.WIDTH(8)) counts (
    .clk       (clk),
    .rst_n     (rst_n),
    .stop      (!run),
    .start     (waiting && (start_ring || start_fine)),
    .again     (!second),
    .gate_last (ring_mode ? 8'(RING_GATE - 1) : 8'(FINE_GATE - 1)),
    .idle      (idle),
    .settling  (settling),
    .gating    (gating),
    .read_last (read_last)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= COUNTS;
      cycle      <= '0;
      ring_mode  <= 1'b0;
      ring_long  <= '0;
      ring_short <= '0;
      count_low  <= '0;
      count_high <= '0;
    end else if (!run) begin
      phase <= COUNTS;
      cycle <= '0;
    end else begin
      case (phase)
        COUNTS: begin
          cycle <= '0;
          if (waiting && (start_ring || start_fine))
            ring_mode <= start_ring;
          if (read_last) begin
            if (ring_mode) begin
              if (second)
                ring_short <= count;
              else
                ring_long <= count;
            end else begin
              if (second)
                count_high <= count;
              else
                count_low <= count;
            end
            if (second && ring_mode)
              phase <= FINISH;
            else if (second)
              phase <= DIVIDE;
          end
        end

        DIVIDE: begin
          cycle <= cycle + 4'd1;
          if (cycle == DIVIDE_BITS - 1)
            phase <= FINISH;
        end

        FINISH: phase <= COUNTS;

        default: phase <= COUNTS;
      endcase
    end
  end

  always_comb begin
    second_next = second;
    if (!run)
      second_next = 1'b0;
    else if (phase == COUNTS && read_last)
      second_next = !second;
    else if (phase == COUNTS && waiting)
      second_next = 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      second <= 1'b0;
    else
      second <= second_next;
  end

  assign ring_en   = ring_mode && (settling || gating);
  assign ring_half = ring_mode && second;
  assign fc_gate   = gating;
  assign fc_clear  = settling;
  assign counting  = !ring_mode && (settling || gating);
  assign fine_code = second ? high_code : low_code;

  // The code of the coming edge, for the DAC's output flops in the top.
  assign fine_code_next = second_next ? centre_next + 8'd64 : centre_next - 8'd64;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      done <= 1'b0;
    else
      done <= phase == FINISH;
  end

  // RING QUOTIENT DURING THE FINE COUNTS
  // kp = 98304 G r N SPAN (short - long) / (short long (high - low)) follows
  // from G = 2 (kp/1024) KDCO Tref / (f t_res) with f Tref = N, the ring count
  // 64 Tref / period and t_res = r (T32 - T16) / 32. The part without the
  // fine counts, ratio = SCALE N (short - long) 2^8 / (short long), is formed
  // by shift-and-add and a long division while the fine counts run, which
  // leaves one small division by (high - low) for the end.
  typedef enum logic [3:0] {
    PREP_IDLE     = 4'b0001,
    PREP_MULTIPLY = 4'b0010,
    PREP_DIVIDE   = 4'b0100,
    PREP_DONE     = 4'b1000
  } prep_t;

  prep_t                 prep;
  logic [5:0]            step;
  logic [25:0]           ring_product, ring_addend;
  logic [12:0]           ring_bits;
  logic [GAIN_BITS-1:0]  gain_product, gain_addend;
  logic [12:0]           gain_bits;
  logic [FEED_BITS-1:0]  feed;
  logic [26:0]           partial, partial_shifted;
  logic [RATIO_BITS-1:0] ratio;
  logic                  ratio_overflow;
  logic signed [13:0]    ring_delta;
  logic [22:0]           scale_n;

  assign ring_delta      = $signed({1'b0, ring_short}) - $signed({1'b0, ring_long});
  assign scale_n         = GAIN_SCALE * n;
  assign partial_shifted = {partial[25:0], feed[FEED_BITS-1]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prep           <= PREP_IDLE;
      step           <= '0;
      ring_product   <= '0;
      ring_addend    <= '0;
      ring_bits      <= '0;
      gain_product   <= '0;
      gain_addend    <= '0;
      gain_bits      <= '0;
      feed           <= '0;
      partial        <= '0;
      ratio          <= '0;
      ratio_overflow <= 1'b0;
    end else if (!run) begin
      prep <= PREP_IDLE;
    end else begin
      case (prep)
        PREP_IDLE: begin
          step <= '0;
          if (start_fine) begin
            prep           <= PREP_MULTIPLY;
            ring_product   <= '0;
            ring_addend    <= {13'd0, ring_short};
            ring_bits      <= ring_long;
            gain_product   <= '0;
            gain_addend    <= GAIN_BITS'(scale_n);
            gain_bits      <= ring_delta[12:0];
            ratio          <= '0;
            ratio_overflow <= 1'b0;
          end
        end

        PREP_MULTIPLY: begin
          if (ring_bits[0])
            ring_product <= ring_product + ring_addend;
          if (gain_bits[0])
            gain_product <= gain_product + gain_addend;
          ring_addend <= ring_addend << 1;
          ring_bits   <= ring_bits >> 1;
          gain_addend <= gain_addend << 1;
          gain_bits   <= gain_bits >> 1;
          step        <= step + 6'd1;
          if (step == 12) begin
            prep <= PREP_DIVIDE;
            step <= '0;
          end
        end

        PREP_DIVIDE: begin
          // long division, one numerator bit a cycle from the top
          if (step == 0) begin
            feed    <= {gain_product, {FRACTION{1'b0}}};
            partial <= '0;
            step    <= 6'd1;
          end else begin
            feed <= feed << 1;
            if (partial_shifted >= {1'b0, ring_product}) begin
              partial <= partial_shifted - {1'b0, ring_product};
              ratio   <= {ratio[RATIO_BITS-2:0], 1'b1};
              if (ratio[RATIO_BITS-1])
                ratio_overflow <= 1'b1;
            end else begin
              partial <= partial_shifted;
              ratio   <= {ratio[RATIO_BITS-2:0], 1'b0};
              if (ratio[RATIO_BITS-1])
                ratio_overflow <= 1'b1;
            end
            step <= step + 6'd1;
            if (step == FEED_BITS)
              prep <= PREP_DONE;
          end
        end

        default: ;
      endcase
    end
  end

  // GAIN AND LOCK CODE
  // kp is kept in 2^-10 because the smallest gain the trim can ask for, 0.081
  // fine LSB per unit of error (2.0 GHz, t_res 25 ps, KDCO 1.3 MHz/LSB), is 83
  // units there, so rounding stays within 0.6%. The largest, 0.56 at 3.2 GHz,
  // 50 ps and 0.6 MHz/LSB, is 573 units.
  // In units of 2^-10, 2 kp = ratio / ((high - low) 2^4), and the lock code is
  // low_code plus or minus SPAN |96 N - low| / (high - low). Both quotients
  // carry one extra bit for rounding and come from restoring divisions that
  // shift the remainder up.
  localparam int GAIN_WIDTH = RATIO_BITS + 4;
  localparam int CODE_WIDTH = 26;

  logic signed [14:0]    delta;                 // count_high - count_low
  logic [11:0]           target_fine;           // 96 N, the 192-cycle target
  logic signed [14:0]    offset;                // target - count_low
  logic [14:0]           distance;
  logic                  kdco_low;
  logic [GAIN_WIDTH-1:0] remainder, remainder_in, divisor, difference;
  logic [CODE_WIDTH-1:0] code_numerator, code_remainder, code_remainder_in;
  logic [CODE_WIDTH-1:0] code_divisor, code_difference;
  logic [DIVIDE_BITS-1:0] quotient, code_quotient;
  logic                  take, code_take, gain_overflow, code_overflow;

  assign delta       = $signed({2'b0, count_high}) - $signed({2'b0, count_low});
  assign target_fine = 12'd96 * n;
  assign offset      = $signed({3'b0, target_fine}) - $signed({2'b0, count_low});
  assign distance    = offset < 0 ? 15'(-offset) : 15'(offset);
  assign kdco_low    = delta <= 0 ||
                       (22'(delta) << 2) < ((22'(target_fine) * 22'(kdco_expect)) >> 10);

  assign code_numerator    = CODE_WIDTH'(distance) * CODE_WIDTH'(2 * SPAN);
  assign divisor           = GAIN_WIDTH'(delta[13:0]) << (FRACTION - 4 + DIVIDE_BITS - 1);
  assign code_divisor      = CODE_WIDTH'(delta[13:0]) << (DIVIDE_BITS - 1);
  assign remainder_in      = cycle == 0 ? GAIN_WIDTH'(ratio) : remainder;
  assign code_remainder_in = cycle == 0 ? code_numerator : code_remainder;
  assign take              = remainder_in >= divisor;
  assign code_take         = code_remainder_in >= code_divisor;
  assign difference        = take ? remainder_in - divisor : remainder_in;
  assign code_difference   = code_take ? code_remainder_in - code_divisor : code_remainder_in;
  assign gain_overflow     = ratio_overflow || prep != PREP_DONE ||
                             GAIN_WIDTH'(ratio) >= (divisor << 1);
  assign code_overflow     = code_numerator >= (code_divisor << 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder      <= '0;
      code_remainder <= '0;
      quotient       <= '0;
      code_quotient  <= '0;
      kp             <= '0;
      fail_kdco      <= 1'b0;
      fail_ring      <= 1'b0;
    end else begin
      case (phase)
        DIVIDE: begin
          remainder      <= difference << 1;
          code_remainder <= code_difference << 1;
          quotient       <= {quotient[DIVIDE_BITS-2:0], take};
          code_quotient  <= {code_quotient[DIVIDE_BITS-2:0], code_take};
          if (cycle == 0) begin
            fail_ring <= ring_long == 0 || ring_delta <= 0;
            fail_kdco <= kdco_low;
          end
        end

        FINISH: begin
          if (!ring_mode)
            kp <= rounded_gain(quotient, gain_overflow);
        end

        default: ;
      endcase
    end
  end

  assign lock_code_next = phase == FINISH && !ring_mode ?
                          interpolated(code_quotient, code_overflow, offset < 0, low_code) : lock_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      lock_code <= CENTRE;
    else
      lock_code <= lock_code_next;
  end

  function automatic logic [9:0] rounded_gain(input logic [DIVIDE_BITS-1:0] twice,
                                              input logic overflow);
    logic [DIVIDE_BITS:0] half;
    half = ({1'b0, twice} + 1) >> 1;
    if (overflow || half > 1023)
      rounded_gain = 10'd1023;
    else if (half == 0)
      rounded_gain = 10'd1;
    else
      rounded_gain = half[9:0];
  endfunction

  function automatic logic [7:0] interpolated(input logic [DIVIDE_BITS-1:0] twice,
                                              input logic overflow, input logic below,
                                              input logic [7:0] low);
    logic [DIVIDE_BITS:0] half;
    int                   code;
    half = ({1'b0, twice} + 1) >> 1;
    code = below ? int'(low) - int'(half) : int'(low) + int'(half);
    if (overflow)
      code = below ? 0 : 255;
    if (code < 0)
      interpolated = 8'd0;
    else if (code > 255)
      interpolated = 8'd255;
    else
      interpolated = code[7:0];
  endfunction

endmodule
