// Settle, gate and read phases of one fcount measurement.
`timescale 1ps/1ps

module count_sequence #(
  parameter int SETTLE = 4,
  parameter int READ   = 2,
  parameter int WIDTH  = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             stop,          // back to idle at once
  input  logic             start,         // taken in idle
  input  logic             again,         // another count after this one
  input  logic [WIDTH-1:0] gate_last,     // gate length less one
  output logic             idle,
  output logic             settling,      // fcount cleared
  output logic             gating,        // fcount gate open
  output logic             read_last      // the count is taken on this edge
);

  // one-hot, so the fcount controls come glitch-free from flops
  typedef enum logic [3:0] {IDLE = 4'b0001, SETTLING = 4'b0010, GATING = 4'b0100, READING = 4'b1000} phase_t;

  phase_t           phase;
  logic [WIDTH-1:0] cycle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      cycle <= '0;
    end else if (stop) begin
      phase <= IDLE;
      cycle <= '0;
    end else begin
      case (phase)
        IDLE: begin
          cycle <= '0;
          if (start)
            phase <= SETTLING;
        end

        SETTLING: begin
          cycle <= cycle + 1'b1;
          if (cycle == WIDTH'(SETTLE - 1)) begin
            phase <= GATING;
            cycle <= '0;
          end
        end

        GATING: begin
          cycle <= cycle + 1'b1;
          if (cycle == gate_last) begin
            phase <= READING;
            cycle <= '0;
          end
        end

        READING: begin
          cycle <= cycle + 1'b1;
          if (read_last) begin
            cycle <= '0;
            if (again)
              phase <= SETTLING;
            else
              phase <= IDLE;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  assign idle      = phase == IDLE;
  assign settling  = phase == SETTLING;
  assign gating    = phase == GATING;
  assign read_last = phase == READING && cycle == WIDTH'(READ - 1);

endmodule
