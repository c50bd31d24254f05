// Counter-based coarse calibration of both DCOs.
`timescale 1ps/1ps

module afc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,         // forget both searches
  input  logic        run,           // low stops a search
  input  logic        start,         // search the DCO of band
  input  logic        band,
  input  logic [9:0]  target,        // 16 N
  input  logic [12:0] count,         // fcount sum of both phases
  input  logic [7:0]  dead_floor,
  input  logic [7:0]  error_limit,   // 2^-8 of the target
  output logic [4:0]  code,          // coarse code under test
  output logic        fc_gate,
  output logic        fc_clear,
  output logic        counting,      // fcount on the prescaler
  output logic        done,

  output logic [4:0]  code_lb,
  output logic [4:0]  code_hb,
  output logic [12:0] error_lb,
  output logic [12:0] error_hb,
  output logic [12:0] count_lb,
  output logic [12:0] count_hb,
  output logic        dead_lb,
  output logic        dead_hb,
  output logic        choice,        // 1 = high band
  output logic [4:0]  choice_code,
  output logic [12:0] choice_count,
  output logic        fail_error,
  output logic        fail_dead
);

  localparam int GATE   = 32;
  localparam int COUNTS = 6;

  logic        idle, settling, gating, read_last;
  logic [2:0]  index;                // counts done in this search
  logic        searching_hb;
  logic [12:0] first_count;

  // COUNT ERROR
  logic [12:0] target_wide, error, move;
  logic        fast;

  assign target_wide = {3'd0, target};
  assign fast        = count > target_wide;
  assign error       = fast ? count - target_wide : target_wide - count;
  assign move        = count > first_count ? count - first_count : first_count - count;

  // SEARCH
  // The minimum-error registers and the choice with ties to the low band follow
  // J. Zhou et al., "A Dual-Mode VCO based Low-Power Synthesizer with Optimized
  // Automatic Frequency Calibration for Software-Defined Radio", section III.B,
  // as does the two-phase count that halves the gate for the same resolution.
  logic [2:0]  bit_index;
  logic [4:0]  decided;
  logic        last;
  logic [12:0] best_error;
  logic        better;
  logic        dead_now;

  assign bit_index  = 3'd4 - index;
  assign last       = index == COUNTS - 1;
  assign best_error = searching_hb ? error_hb : error_lb;
  assign better     = index == 0 || error < best_error;
  assign dead_now   = count == 0 || (index == 1 && move < {5'd0, dead_floor});

  always_comb begin
    decided = code;
    if (index < 5) begin
      decided[bit_index] = fast;     // a set bit adds capacitance and lowers f
      if (bit_index != 0)
        decided[bit_index - 1] = 1'b1;
    end
  end

  // COUNTS
  count_sequence #(.WIDTH(6)) phases (
    .clk       (clk),
    .rst_n     (rst_n),
    .stop      (clear || !run),
    .start     (start),
    .again     (!last),
    .gate_last (6'(GATE - 1)),
    .idle      (idle),
    .settling  (settling),
    .gating    (gating),
    .read_last (read_last)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      index        <= '0;
      searching_hb <= 1'b0;
      first_count  <= '0;
      code         <= 5'd16;
      done         <= 1'b0;
      code_lb      <= '0;
      code_hb      <= '0;
      error_lb     <= '0;
      error_hb     <= '0;
      count_lb     <= '0;
      count_hb     <= '0;
      dead_lb      <= 1'b0;
      dead_hb      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (clear) begin
        code     <= 5'd16;
        code_lb  <= '0;
        code_hb  <= '0;
        error_lb <= '0;
        error_hb <= '0;
        count_lb <= '0;
        count_hb <= '0;
        dead_lb  <= 1'b0;
        dead_hb  <= 1'b0;
      end else if (run) begin
        if (idle && start) begin
          index        <= '0;
          searching_hb <= band;
          code         <= 5'd16;
          if (band)
            dead_hb <= 1'b0;
          else
            dead_lb <= 1'b0;
        end

        if (read_last) begin
          if (index == 0)
            first_count <= count;

          // keep the best code visited, which need not be the last
          if (better) begin
            if (searching_hb) begin
              code_hb  <= code;
              error_hb <= error;
              count_hb <= count;
            end else begin
              code_lb  <= code;
              error_lb <= error;
              count_lb <= count;
            end
          end
          if (dead_now) begin
            if (searching_hb)
              dead_hb <= 1'b1;
            else
              dead_lb <= 1'b1;
          end

          index <= index + 3'd1;
          code  <= decided;
          if (last)
            done <= 1'b1;
        end
      end
    end
  end

  assign fc_gate  = gating;
  assign fc_clear = settling;
  assign counting = settling || gating;

  // BAND CHOICE
  // The smaller error wins and a tie goes to the low band, which draws less.
  logic [20:0] limit;

  assign choice       = dead_lb || (!dead_hb && error_hb < error_lb);
  assign choice_code  = choice ? code_hb : code_lb;
  assign choice_count = choice ? count_hb : count_lb;
  assign limit        = (21'(target) * 21'(error_limit)) >> 8;
  assign fail_dead    = dead_lb && dead_hb;
  assign fail_error   = !fail_dead && 21'(choice ? error_hb : error_lb) > limit;

endmodule
