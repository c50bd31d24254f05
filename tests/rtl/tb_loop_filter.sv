`timescale 1ps/1ps

module tb_loop_filter;

  localparam int PERIOD = 10000;

  logic              clk = 1'b0;
  logic              rst_n;
  logic [31:0]       therm;
  logic [9:0]        kp, ki;
  logic              load;
  logic [7:0]        preset_fine;
  logic [7:0]        fine, fine_next;
  logic [3:0]        dither;
  logic signed [6:0] err;
  logic signed [9:0] err_fine;
  logic [5:0]        ones;
  logic              sat;

  int failures = 0;
  int checks = 0;

  always #(PERIOD / 2) clk = ~clk;

  loop_filter dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .therm       (therm),
    .kp          (kp),
    .ki          (ki),
    .load        (load),
    .preset_fine (preset_fine),
    .dither_stop (1'b1),
    .fine        (fine),
    .fine_next   (fine_next),
    .dither      (dither),
    .err         (err),
    .err_fine    (err_fine),
    .ones        (ones),
    .sat         (sat)
  );

  // HELPERS
  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t ps: %s", $time, message);
    end
  endtask

  function automatic logic [31:0] code_of(input int count);
    code_of = (count >= 32) ? 32'hFFFF_FFFF : (32'd1 << count) - 32'd1;
  endfunction

  // Inputs change 1 ns after the rising edge, as the sense-amp outputs do.
  task automatic step(input int cycles = 1);
    repeat (cycles) @(posedge clk);
    #1000;
  endtask

  logic outputs_known;
  assign outputs_known = !$isunknown({fine, fine_next, dither, err, err_fine, ones, sat});

  // Every rising edge puts out the code that fine_next held just before it.
  logic [7:0] fine_ahead;
  logic       ahead_valid = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ahead_valid <= 1'b0;
    end else begin
      fine_ahead  <= fine_next;
      ahead_valid <= 1'b1;
    end
  end

  always @(negedge clk)
    if (ahead_valid)
      check(fine == fine_ahead, $sformatf("fine %0d after fine_next %0d", fine, fine_ahead));

  task automatic load_preset(input logic [7:0] code, input int count);
    preset_fine = code;
    therm = code_of(count);
    load = 1'b1;
    step(3);
    load = 1'b0;
  endtask

  // RESET
  task automatic test_reset();
    int i;
    rst_n = 1'b0;
    therm = 'x;
    kp = 'x;
    ki = 'x;
    load = 'x;
    preset_fine = 'x;
    #1;
    check(outputs_known, "outputs unknown at reset assertion");
    step(3);
    check(outputs_known, "outputs unknown during reset with unknown inputs");
    check(fine == 8'd128 && err == 0 && ones == 0 && sat == 1'b0, "reset values");

    therm = code_of(16);
    kp = 10'd288;
    ki = 10'd288;
    load = 1'b0;
    preset_fine = 8'd128;
    #2000;
    rst_n = 1'b1;
    for (i = 0; i < 60; i++) begin
      therm = code_of((i * 7) % 33);
      step();
      check(outputs_known, $sformatf("outputs unknown %0d cycles after reset", i));
    end

    #3000;
    rst_n = 1'b0;
    #1;
    check(outputs_known && fine == 8'd128 && err == 0 && ones == 0 && sat == 1'b0,
          "asynchronous reset in operation");
    step(2);
    rst_n = 1'b1;
    step(2);
  endtask

  // ERROR TABLE
  task automatic test_error_table();
    int count;
    kp = 10'd0;
    ki = 10'd0;
    load = 1'b0;
    for (count = 0; count <= 32; count++) begin
      therm = code_of(count);
      step(2);
      check(ones == count, $sformatf("ones %0d for %0d ones", ones, count));
      check(err == 2 * count - 31, $sformatf("err %0d for %0d ones", err, count));
      check(err != 0, $sformatf("zero error for %0d ones", count));
    end

    // bubbles cost one step each
    therm = 32'h0000_00F7;
    step(2);
    check(ones == 7 && err == -17, $sformatf("bubble below the edge gives err %0d", err));
    therm = 32'h0000_010F;
    step(2);
    check(ones == 5 && err == -21, $sformatf("bubble above the edge gives err %0d", err));
  endtask

  // PROPORTIONAL SCALE AND LATENCY
  // kp = 512 is half a fine LSB per unit of error. The error is odd, so the
  // value carries a half that the sigma-delta turns into two codes.
  task automatic test_proportional();
    int count;
    kp = 10'd512;
    ki = 10'd0;
    load_preset(8'd128, 16);
    step(4);
    for (count = 0; count <= 32; count += 8) begin
      therm = code_of(count);
      step(3);
      check(dut.value == (256 - (2 * count - 31)) * 2 ** 17,
            $sformatf("value %0d for %0d ones with kp 512", dut.value, count));
      check(2 * fine == 256 - (2 * count - 31) - 1 || 2 * fine == 256 - (2 * count - 31) + 1,
            $sformatf("fine %0d for %0d ones with kp 512", fine, count));
    end
  endtask

  task automatic test_latency();
    kp = 10'd1023;
    ki = 10'd0;
    therm = code_of(16);
    step(4);
    check(fine == 8'd127 || fine == 8'd128, $sformatf("fine %0d before the step", fine));

    therm = code_of(20);
    @(posedge clk);
    #1000;
    check(fine == 8'd127 || fine == 8'd128, "fine moved one cycle after the step");
    #(PERIOD - 1000 - 1);
    check(fine == 8'd127 || fine == 8'd128, "fine moved before the second rising edge");
    check(fine_next == 8'd119 || fine_next == 8'd120,
          $sformatf("fine_next %0d not ready before the second rising edge", fine_next));
    #2;
    check(fine == 8'd119 || fine == 8'd120, $sformatf("fine %0d just after the second rising edge", fine));
  endtask

  // SIGN AND INTEGRAL RATE
  task automatic run_sign(input int count, input int direction);
    int i, error, first_code;
    logic [25:0] last_integral;
    error = 2 * count - 31;
    kp = 10'd288;
    ki = 10'd288;
    load_preset(8'd128, count);
    step(3);
    first_code = fine;
    check(direction * (first_code - 128) > 0,
          $sformatf("%0d ones: first code %0d does not move the right way", count, fine));
    for (i = 0; i < 100; i++) begin
      last_integral = dut.integral;
      step();
      check(int'(dut.integral) - int'(last_integral) == -288 * 4 * error,
            $sformatf("%0d ones: integral step %0d", count, int'(dut.integral) - int'(last_integral)));
      check(direction * (fine - 128) > 0,
            $sformatf("%0d ones: fine %0d on the wrong side of the preset", count, fine));
    end
    check(direction * (fine - first_code) >= 6,
          $sformatf("%0d ones: fine went from %0d to %0d in 100 cycles", count, first_code, fine));
  endtask

  // SATURATION
  task automatic run_rail(input logic [7:0] preset, input int count,
                          input logic [9:0] kp_value, input logic [9:0] ki_value,
                          input logic [7:0] rail);
    int i;
    logic reached;
    kp = 10'd0;
    ki = 10'd0;
    load_preset(preset, count);
    kp = kp_value;
    ki = ki_value;
    reached = 1'b0;
    for (i = 0; i < 300; i++) begin
      step();
      if (rail == 8'd255)
        check(fine >= preset, $sformatf("fine %0d wrapped below preset %0d", fine, preset));
      else
        check(fine <= preset, $sformatf("fine %0d wrapped above preset %0d", fine, preset));
      // the sigma-delta may still carry a code off the rail on the way in
      reached = reached || (dut.value == (rail == 8'd255 ? 26'h3FFFFFF : 26'h0));
      if (reached)
        check(fine == rail, $sformatf("fine %0d left rail %0d", fine, rail));
    end
    check(reached, $sformatf("rail %0d never reached", rail));
    check(sat, $sformatf("sat low at rail %0d", rail));
  endtask

  task automatic test_saturation();
    int i;
    logic left;

    // integral at the top, then released
    run_rail(8'd250, 0, 10'd0, 10'd1023, 8'd255);
    check(dut.integral == 26'h3FFFFFF, "integral not held at its top");
    therm = code_of(32);
    left = 1'b0;
    for (i = 0; i < 6; i++) begin
      step();
      left = left || (fine < 8'd255);
    end
    check(left, "integral wound up at the top");

    // integral at the bottom, then released
    run_rail(8'd5, 32, 10'd0, 10'd1023, 8'd0);
    check(dut.integral == 26'h0000000, "integral not held at its bottom");
    therm = code_of(0);
    left = 1'b0;
    for (i = 0; i < 6; i++) begin
      step();
      left = left || (fine > 8'd0);
    end
    check(left, "integral wound up at the bottom");

    // proportional path alone past either rail
    run_rail(8'd240, 0, 10'd1023, 10'd0, 8'd255);
    run_rail(8'd20, 32, 10'd1023, 10'd0, 8'd0);
  endtask

  // SIGMA-DELTA MEAN
  // One update with ki = k and a known error leaves a known fraction, then
  // kp = ki = 0 hold the integral while the codes are summed. The sum over
  // 2^14 cycles is the integral in units of 2^-4 fine LSB, within one code.
  task automatic run_mean(input logic [7:0] preset, input int count, input logic [9:0] k);
    int i, target, sum;
    kp = 10'd0;
    ki = 10'd0;
    load_preset(preset, count);
    step(4);
    ki = k;
    step();
    ki = 10'd0;
    step(4);
    target = 262144 * preset - 4 * k * (2 * count - 31);
    check(dut.integral == target, $sformatf("integral %0d, expected %0d", dut.integral, target));
    sum = 0;
    for (i = 0; i < 16384; i++) begin
      sum += fine;
      step();
    end
    check(16 * sum - target <= 16 && target - 16 * sum <= 16,
          $sformatf("sum of fine over 16384 cycles %0d, expected %0d / 16", sum, target));
  endtask

  task automatic test_sigma_delta();
    run_mean(8'd100, 0, 10'd1);
    run_mean(8'd100, 0, 10'd66);
    run_mean(8'd100, 0, 10'd132);
    run_mean(8'd100, 32, 10'd17);
    run_mean(8'd200, 0, 10'd1023);
    run_mean(8'd0, 0, 10'd100);
    run_mean(8'd254, 0, 10'd132);
  endtask

  // LOAD
  // The samples taken while load is high and the one just after it falls give
  // zero error.
  task automatic test_load();
    kp = 10'd512;
    ki = 10'd0;
    therm = code_of(24);
    step(3);
    preset_fine = 8'd77;
    load = 1'b1;
    step(2);
    check(err == 0, $sformatf("err %0d during load", err));
    check(fine == 8'd77, $sformatf("fine %0d during load", fine));
    load = 1'b0;
    step();
    check(err == 0 && fine == 8'd77, "first update after load");
    step();
    check(err == 0 && fine == 8'd77, "second update after load");
    step();
    check(err == 17 && dut.value == 137 * 2 ** 17,
          $sformatf("third update after load: err %0d value %0d", err, dut.value));
  endtask

  initial begin
    test_reset();
    test_error_table();
    test_proportional();
    test_latency();
    run_sign(24, -1);
    run_sign(8, 1);
    test_saturation();
    test_sigma_delta();
    test_load();

    if (failures == 0)
      $display("PASS tb_loop_filter: %0d checks", checks);
    else
      $fatal(1, "FAILED tb_loop_filter: %0d of %0d checks", failures, checks);
    $finish;
  end

endmodule
