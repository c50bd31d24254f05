// Lock and loss-of-lock detection from the loop error and the fine code.
`timescale 1ps/1ps

module lock_detect (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              active,     // loop closed
  input  logic signed [9:0] err_fine,   // e - d/4 in quarters of e
  input  logic [7:0]        fine,
  output logic              locked,     // 64 cycles with |e| <= 3
  output logic              lost        // 4 cycles with |e| >= 15 or 16 at a rail
);

  localparam int LOCK_CYCLES = 64;
  localparam int WIDE_CYCLES = 4;
  localparam int RAIL_CYCLES = 16;
  localparam int LOCK_ERROR  = 3 * 4;
  localparam int WIDE_ERROR  = 15 * 4;

  logic [9:0] magnitude;
  logic       near, wide, rail;
  logic [6:0] near_count;
  logic [2:0] wide_count;
  logic [4:0] rail_count;

  assign magnitude = err_fine < 0 ? 10'(-err_fine) : 10'(err_fine);
  assign near      = magnitude <= LOCK_ERROR;
  assign wide      = magnitude >= WIDE_ERROR;
  assign rail      = fine == 8'd0 || fine == 8'd255;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      near_count <= '0;
      wide_count <= '0;
      rail_count <= '0;
    end else if (!active) begin
      near_count <= '0;
      wide_count <= '0;
      rail_count <= '0;
    end else begin
      near_count <= !near ? '0 : near_count + 7'(near_count < LOCK_CYCLES);
      wide_count <= !wide ? '0 : wide_count + 3'(wide_count < WIDE_CYCLES);
      rail_count <= !rail ? '0 : rail_count + 5'(rail_count < RAIL_CYCLES);
    end
  end

  assign locked = near_count == LOCK_CYCLES;
  assign lost   = wide_count == WIDE_CYCLES || rail_count == RAIL_CYCLES;

endmodule
