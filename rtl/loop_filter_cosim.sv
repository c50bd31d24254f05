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

// KP and KI are the trim's 10-bit gains in the filter's own units, 2^-10
// and 2^-16 fine LSB per unit of error, so the deck runs them exactly.
// G = 2 (KP/1024) KDCO Tref / (f t_res), because one TDC step moves the
// error by 2. KDCO 0.6 MHz/LSB, f 3.2 GHz and t_res 25 ps give KP = 287 for
// G = 0.042, and KI = KP makes Ki = Kp/64.
`ifndef KP
`define KP 287
`endif
`ifndef KI
`define KI 287
`endif

// Run a's behavioural TDC has no refdtc, so its deck holds the dither at 0.
`ifndef DITHER_STOP
`define DITHER_STOP 0
`endif
`ifndef DITHER_SEED
`define DITHER_SEED 1
`endif

// d_cosim with Icarus maps one input and one output vector, so the ports
// stay packed.
module loop_filter_cosim (
  input  [33:0] din,
  output [36:0] dout
);

  localparam logic [7:0]  PRESET_FINE   = `PRESET_FINE;
  localparam logic [4:0]  PRESET_COARSE = `PRESET_COARSE;
  localparam logic        PRESET_SEL    = `PRESET_SEL;
  localparam logic [2:0]  PRESET_PM1    = `PRESET_PM1;
  localparam logic [1:0]  PRESET_S      = `PRESET_S;
  localparam int          KP            = `KP;
  localparam int          KI            = `KI;
  localparam int          LOAD_CYCLES   = `LOAD_CYCLES;
  localparam logic        DITHER_STOP   = `DITHER_STOP;
  localparam logic [14:0] DITHER_SEED   = `DITHER_SEED;

  // A gain outside the filter's 10 bits would wrap, so it stops the
  // elaboration instead.
  if (KP < 0 || KP > 1023 || KI < 0 || KI > 1023) begin : gain_range
    $error("KP or KI outside 0 to 1023");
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

  // The dither runs once the loop closes, as adpll_ctrl runs it in lock.
  loop_filter #(.SEED(DITHER_SEED)) core (
    .clk         (ckr),
    .rst_n       (rst_n),
    .therm       (therm),
    .kp          (10'(KP)),
    .ki          (10'(KI)),
    .load        (restart),
    .preset_fine (PRESET_FINE),
    .dither_stop (restart || DITHER_STOP),
    .fine        (fine),
    .fine_next   (),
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
  assign dout[36:33] = dither;

endmodule
