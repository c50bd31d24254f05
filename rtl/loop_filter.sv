// PI loop filter with subtractive dither and a first-order sigma-delta on the DCO fine code.
`timescale 1ps/1ps

module loop_filter #(
  parameter logic [14:0] SEED = 15'h0001   // LFSR state after reset
) (
  input  logic              clk,          // CKR
  input  logic              rst_n,
  input  logic [31:0]       therm,        // therm[0] is the first tap
  input  logic [9:0]        kp,           // 2^-10 fine LSB per unit of error
  input  logic [9:0]        ki,           // 2^-16 fine LSB per unit of error
  input  logic              load,
  input  logic [7:0]        preset_fine,
  input  logic              dither_stop,  // holds dither at 0
  output logic [7:0]        fine,
  output logic [7:0]        fine_next,    // fine of the coming rising edge
  output logic [3:0]        dither,       // refdtc code
  output logic signed [6:0] err,          // mid-rise error e
  output logic signed [9:0] err_fine,     // e - d/4 in quarters of e
  output logic [5:0]        ones,
  output logic              sat
);

  localparam int FRAC  = 18;
  localparam int CODE  = 26;              // integer 8 bits, fraction 18 bits
  localparam int WIDTH = 30;              // signed working width with guard bits

  localparam logic [CODE-1:0] MID = 26'h2000000;  // fine code 128 in reset
  localparam logic signed [WIDTH-1:0] TOP = 30'sh03FFFFFF;

  function automatic logic [CODE-1:0] clip(input logic signed [WIDTH-1:0] x);
    if (x < 0)
      clip = '0;
    else if (x > TOP)
      clip = TOP[CODE-1:0];
    else
      clip = x[CODE-1:0];
  endfunction

  function automatic logic outside(input logic signed [WIDTH-1:0] x);
    outside = (x < 0) || (x > TOP);
  endfunction

  // DITHER LFSR
  // x^15 + x^14 + 1, stepped four times a cycle so that successive codes
  // share no bits. A code put out on a rising edge delays the next reference
  // edge. Its TDC sample is captured on the falling edge after that edge, when
  // the dither has moved on, so dither_applied keeps the code one cycle longer.
  logic [14:0] lfsr, lfsr_next;
  logic [3:0]  dither_applied;

  function automatic logic [14:0] advance(input logic [14:0] state);
    advance = state;
    for (int i = 0; i < 4; i++)
      advance = {advance[13:0], advance[14] ^ advance[13]};
  endfunction

  assign lfsr_next = advance(lfsr);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr           <= SEED;
      dither         <= '0;
      dither_applied <= '0;
    end else begin
      dither_applied <= dither;
      if (dither_stop) begin
        dither <= '0;
      end else begin
        lfsr   <= lfsr_next;
        dither <= lfsr_next[3:0];
      end
    end
  end

  // CAPTURE ON FALLING EDGE
  // The sample taken on the falling edge just after load falls still belongs
  // to the reference edge on which the divider restarted, so it is marked
  // invalid together with every sample taken while load is high.
  logic [31:0] therm_q;
  logic [3:0]  dither_q;
  logic        load_q;
  logic        valid_q;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      therm_q  <= '0;
      dither_q <= '0;
      load_q   <= 1'b1;
      valid_q  <= 1'b0;
    end else begin
      therm_q  <= therm;
      dither_q <= dither_applied;
      load_q   <= load;
      valid_q  <= !load_q;
    end
  end

  // ONES COUNT AND MID-RISE ERROR
  logic [5:0]        count;
  logic signed [7:0] error;
  logic signed [9:0] error_fine;

  always_comb begin
    count = '0;
    for (int i = 0; i < 32; i++)
      count = count + {5'd0, therm_q[i]};
  end

  assign error      = (load || !valid_q) ? 8'sd0 : {1'b0, count, 1'b0} - 8'd31;
  assign error_fine = (load || !valid_q) ? 10'sd0 : 10'(error) * 10'sd4 - 10'(dither_q);

  // PI UPDATE
  logic signed [10:0]      ki_signed, kp_signed;
  logic signed [WIDTH-1:0] ki_term, kp_term;
  logic signed [WIDTH-1:0] integral_wide, integral_sum, value_wide, value_sum;
  logic [CODE-1:0]         integral, integral_next, value, value_next, value_load;

  assign ki_signed     = {1'b0, ki};
  assign kp_signed     = {1'b0, kp};
  assign ki_term       = ki_signed * error_fine;
  assign kp_term       = (kp_signed * error_fine) <<< (FRAC - 12);

  assign integral_wide = {{(WIDTH-CODE){1'b0}}, integral};
  assign integral_sum  = integral_wide - ki_term;
  assign integral_next = clip(integral_sum);

  assign value_wide    = {{(WIDTH-CODE){1'b0}}, integral_next};
  assign value_sum     = value_wide - kp_term;
  assign value_next    = clip(value_sum);
  assign value_load    = load ? {preset_fine, {FRAC{1'b0}}} : value_next;

  // SIGMA-DELTA
  // The add runs with the PI update into the falling edge, so the half cycle
  // up to the rising edge holds only fine_next and the DAC decode behind it.
  // The register value is read by the benches only.
  logic [FRAC-1:0] residue;
  logic [FRAC:0]   residue_sum;
  logic [8:0]      code_sum;

  assign residue_sum = {1'b0, residue} + {1'b0, value_load[FRAC-1:0]};
  assign code_sum    = {1'b0, value_load[CODE-1:FRAC]} + {8'd0, residue_sum[FRAC]};

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= MID;
      value    <= MID;
      ones     <= '0;
      err      <= '0;
      err_fine <= '0;
      sat      <= 1'b0;
    end else if (load) begin
      integral <= {preset_fine, {FRAC{1'b0}}};
      value    <= {preset_fine, {FRAC{1'b0}}};
      ones     <= count;
      err      <= '0;
      err_fine <= '0;
      sat      <= 1'b0;
    end else begin
      integral <= integral_next;
      value    <= value_next;
      ones     <= count;
      err      <= error[6:0];
      err_fine <= error_fine;
      sat      <= outside(integral_sum) || outside(value_sum);
    end
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue   <= '0;
      fine_next <= MID[CODE-1:FRAC];
    end else begin
      residue   <= residue_sum[FRAC-1:0];
      fine_next <= code_sum[8] ? 8'd255 : code_sum[7:0];
    end
  end

  // CODE ON RISING EDGE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      fine <= MID[CODE-1:FRAC];
    else
      fine <= fine_next;
  end

endmodule
