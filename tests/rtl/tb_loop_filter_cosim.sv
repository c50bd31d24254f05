`timescale 1ps/1ps

module tb_loop_filter_cosim;

  localparam int PERIOD = 10000;

  logic [31:0] therm;
  logic        ckr = 1'b0;
  logic        rst_n;
  logic [36:0] dout;

  // expected presets, overridden by plusargs when the wrapper gets macros
  int expect_fine = 128;
  int expect_coarse = 16;
  int expect_sel = 1;
  int expect_pm1 = 7;
  int expect_s = 0;
  int expect_kp = 287;
  int expect_ki = 287;
  int expect_load = 4;

  int failures = 0;
  int checks = 0;

  always #(PERIOD / 2) ckr = ~ckr;

  loop_filter_cosim dut (
    .din  ({rst_n, ckr, therm}),
    .dout (dout)
  );

  // FIELDS
  logic [14:0] fine_therm;
  logic [3:0]  fine_binary;
  logic [7:0]  fine;
  logic [4:0]  coarse;
  logic        sel, en_lb, en_hb, restart;
  logic [2:0]  pm1;
  logic [1:0]  s;
  logic [3:0]  dither;

  assign fine_binary = dout[3:0];
  assign fine_therm  = dout[18:4];
  assign coarse      = dout[23:19];
  assign sel         = dout[24];
  assign en_lb       = dout[25];
  assign en_hb       = dout[26];
  assign pm1         = dout[29:27];
  assign s           = dout[31:30];
  assign restart     = dout[32];
  assign dither      = dout[36:33];

  // The bus carries 16 units a cell over the binary bits, with ft0 the first cell on.
  function automatic logic [7:0] bus_code(input logic [14:0] cells, input logic [3:0] low);
    logic [3:0] count;
    count = 4'd0;
    for (int index = 0; index < 15; index++)
      count = count + {3'd0, cells[index]};
    return {count, low};
  endfunction

  assign fine = bus_code(fine_therm, fine_binary);

  // HELPERS
  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t ps: %s", $time, message);
    end
  endtask

  task automatic step(input int cycles = 1);
    repeat (cycles) @(posedge ckr);
    #1000;
  endtask

  task automatic check_static();
    check(!$isunknown(dout), $sformatf("dout unknown: %b", dout));
    check((fine_therm & (fine_therm + 15'd1)) == 15'd0,
          $sformatf("fine cells %b are no thermometer code", fine_therm));
    check(coarse == expect_coarse, $sformatf("coarse %0d", coarse));
    check(sel == expect_sel, $sformatf("sel %0d", sel));
    check(en_lb == !expect_sel && en_hb == expect_sel,
          $sformatf("en_lb %0d en_hb %0d with sel %0d", en_lb, en_hb, sel));
    check(pm1 == expect_pm1, $sformatf("pm1 %0d", pm1));
    check(s == expect_s, $sformatf("s %0d", s));
    check(dither == dut.core.dither, $sformatf("dither %0d leaves as %0d", dut.core.dither, dither));
  endtask

  initial begin
    int edges, error, moves;
    logic [3:0] last_dither;
    logic [25:0] last_integral;

    void'($value$plusargs("expect_fine=%d", expect_fine));
    void'($value$plusargs("expect_coarse=%d", expect_coarse));
    void'($value$plusargs("expect_sel=%d", expect_sel));
    void'($value$plusargs("expect_pm1=%d", expect_pm1));
    void'($value$plusargs("expect_s=%d", expect_s));
    void'($value$plusargs("expect_kp=%d", expect_kp));
    void'($value$plusargs("expect_ki=%d", expect_ki));
    void'($value$plusargs("expect_load=%d", expect_load));

    // RESET
    rst_n = 1'b0;
    therm = 'x;
    #1;
    check_static();
    check(restart, "restart low during reset");
    step(3);
    check_static();
    check(restart, "restart low during reset");

    // RESTART RELEASE
    therm = 32'h00FF_FFFF;
    #1000;
    rst_n = 1'b1;
    for (edges = 1; edges <= expect_load; edges++) begin
      @(posedge ckr);
      #1;
      check(dither == 0, $sformatf("dither %0d before the loop closes", dither));
      if (edges < expect_load)
        check(restart, $sformatf("restart fell on rising edge %0d", edges));
      else
        check(!restart, $sformatf("restart still high after rising edge %0d", edges));
      check_static();
      #(PERIOD - 2);
      if (edges < expect_load)
        check(restart, $sformatf("restart fell between edges %0d and %0d", edges, edges + 1));
    end
    check(fine == expect_fine, $sformatf("fine %0d at restart release", fine));
    #1001;

    // THERMOMETER ORDER
    therm = 32'h0000_00FF;
    step(1);
    check(dut.core.therm_q == 32'h0000_00FF, "therm bits reordered");
    check(dut.core.ones == 0 || dut.core.ones == 24, "ones count before the pattern");
    step(1);
    check(dut.core.ones == 8, $sformatf("ones %0d for 8 set bits", dut.core.ones));

    // GAINS
    // The dither runs, so each update is checked against the error less the
    // dither that the filter registered with it.
    therm = 32'h00FF_FFFF;
    step(3);
    error = 17;
    moves = 0;
    last_dither = dither;
    repeat (20) begin
      last_integral = dut.core.integral;
      step(1);
      check(dut.core.err == error, $sformatf("error %0d", dut.core.err));
      check(int'(dut.core.integral) - int'(last_integral) == -expect_ki * int'(dut.core.err_fine),
            $sformatf("integral step %0d", int'(dut.core.integral) - int'(last_integral)));
      check(int'(dut.core.value) - int'(dut.core.integral) == -expect_kp * int'(dut.core.err_fine) * 64,
            $sformatf("proportional term %0d", int'(dut.core.value) - int'(dut.core.integral)));
      check(fine < expect_fine, $sformatf("fine %0d not below the preset", fine));
      check_static();
      if (dither != last_dither)
        moves++;
      last_dither = dither;
    end
    check(moves >= 10, $sformatf("dither moved %0d times in 20 cycles", moves));

    // RESET AGAIN
    #2000;
    rst_n = 1'b0;
    #1;
    check(restart, "restart low after reset assertion");
    check_static();

    if (failures == 0)
      $display("PASS tb_loop_filter_cosim: %0d checks", checks);
    else
      $fatal(1, "FAILED tb_loop_filter_cosim: %0d of %0d checks", failures, checks);
    $finish;
  end

endmodule
