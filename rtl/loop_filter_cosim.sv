// Loop filter with preset DCO and divider codes for the ngspice d_cosim loop deck.
`timescale 1ps/1ps

// PRESETS
`ifndef PRESET_FINE
`define PRESET_FINE 128
`endif
`ifndef PRESET_COARSE
`define PRESET_COARSE 16
`endif
`ifndef PRESET_SEL
`define PRESET_SEL 1
`endif
`ifndef PRESET_PM1
`define PRESET_PM1 7
`endif
`ifndef PRESET_S
`define PRESET_S 0
`endif
`ifndef LOAD_CYCLES
`define LOAD_CYCLES 4
`endif

// KP is in 2^-6 fine LSB and KI in 2^-12 fine LSB per unit of error, and
// both are widened here to the filter's 2^-10 and 2^-16. G = 2 (KP/64) KDCO
// Tref / (f t_res), because one TDC step moves the error by 2. KDCO
// 0.6 MHz/LSB, f 3.2 GHz and t_res 25 ps give KP = 17.9 for G = 0.042,
// rounded to 18 (G = 0.0422), and KI = KP makes Ki = Kp/64.
`ifndef KP
`define KP 18
`endif
`ifndef KI
`define KI 18
`endif

// d_cosim with Icarus maps one input and one output vector, so the ports
// stay packed.
module loop_filter_cosim (
  input  [33:0] din,
  output [32:0] dout
);

  localparam logic [7:0]  PRESET_FINE   = `PRESET_FINE;
  localparam logic [4:0]  PRESET_COARSE = `PRESET_COARSE;
  localparam logic        PRESET_SEL    = `PRESET_SEL;
  localparam logic [2:0]  PRESET_PM1    = `PRESET_PM1;
  localparam logic [1:0]  PRESET_S      = `PRESET_S;
  localparam int          KP            = `KP;
  localparam int          KI            = `KI;
  localparam int          LOAD_CYCLES   = `LOAD_CYCLES;

  // GAIN UNITS
  // The filter's 10-bit gains hold KP and KI up to 63. A larger value would
  // wrap, so it stops the elaboration instead.
  localparam logic [9:0] KP_FILTER = 10'(KP * 16);
  localparam logic [9:0] KI_FILTER = 10'(KI * 16);

  if (KP < 0 || KP > 63 || KI < 0 || KI > 63) begin : gain_range
    $error("KP or KI outside 0 to 63");
  end

  logic [31:0] therm;
  logic        ckr, rst_n;

  assign therm = din[31:0];
  assign ckr   = din[32];
  assign rst_n = din[33];

  // RESTART AND LOAD
  // restart falls on the LOAD_CYCLES-th rising edge of CKR after rst_n
  // rises, so the divider starts on a reference edge.
  logic [15:0] cycles;
  logic        restart;

  always_ff @(posedge ckr or negedge rst_n) begin
    if (!rst_n) begin
      cycles  <= '0;
      restart <= 1'b1;
    end else if (restart) begin
      cycles <= cycles + 16'd1;
      if (cycles + 1 >= LOAD_CYCLES)
        restart <= 1'b0;
    end
  end

  // FILTER
  logic [7:0]        fine;
  logic signed [6:0] err;
  logic signed [9:0] err_fine;
  logic [3:0]        dither;
  logic [5:0]        ones;
  logic              sat;

  // The deck has no refdtc yet, so the dither stays stopped.
  loop_filter core (
    .clk         (ckr),
    .rst_n       (rst_n),
    .therm       (therm),
    .kp          (KP_FILTER),
    .ki          (KI_FILTER),
    .load        (restart),
    .preset_fine (PRESET_FINE),
    .dither_stop (1'b1),
    .fine        (fine),
    .dither      (dither),
    .err         (err),
    .err_fine    (err_fine),
    .ones        (ones),
    .sat         (sat)
  );

  // FINE BUS
  logic [14:0] fine_therm;
  logic [3:0]  fine_binary;

  fine_decode decode (
    .code   (fine),
    .therm  (fine_therm),
    .binary (fine_binary)
  );

  // OUTPUT VECTOR
  assign dout[3:0]   = fine_binary;
  assign dout[18:4]  = fine_therm;
  assign dout[23:19] = PRESET_COARSE;
  assign dout[24]    = PRESET_SEL;
  assign dout[25]    = !PRESET_SEL;
  assign dout[26]    = PRESET_SEL;
  assign dout[29:27] = PRESET_PM1;
  assign dout[31:30] = PRESET_S;
  assign dout[32]    = restart;

endmodule
