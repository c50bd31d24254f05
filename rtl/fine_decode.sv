// Splits the fine code into the DAC's thermometer cells and binary bits.
`timescale 1ps/1ps

module fine_decode (
  input  logic [7:0]  code,
  output logic [14:0] therm,   // therm[k] high while code[7:4] > k
  output logic [3:0]  binary
);

  logic [3:0] cells;

  assign cells  = code[7:4];
  assign binary = code[3:0];

  genvar k;
  for (k = 0; k < 15; k++) begin : line
    assign therm[k] = cells > k;
  end

endmodule
