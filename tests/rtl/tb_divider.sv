// Divider checks against integer division, with overflow and a zero divisor

`timescale 1ps / 1ps

module tb_divider;

  localparam int PERIOD = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [43:0] dividend = '0;
  logic [30:0] divisor = '0;
  logic [4:0] bits = '0;
  wire busy, done, overflow;
  wire [22:0] quotient;

  int errors = 0;
  int seed = 5;
  int checked = 0;

  comiro_divider dut (
    .clk(clk), .rst_n(rst_n), .start(start), .dividend(dividend), .divisor(divisor),
    .bits(bits), .busy(busy), .done(done), .quotient(quotient), .overflow(overflow)
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic divide(input longint a, input longint b, input int width);
    longint expected;
    bit too_big;
    int cycles;
    @(negedge clk);
    dividend = 44'(a);
    divisor = 31'(b);
    bits = 5'(width);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    dividend = '0;
    divisor = '0;
    cycles = 1;
    while (!done && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    too_big = (b == 0) || (a / b >= (longint'(1) << width));
    expected = (b == 0) ? 0 : a / b;
    checked++;
    if (!done) $display("FAIL tb_divider: no done for %0d / %0d", a, b);
    if (cycles != width + 1) begin
      errors++;
      $display("FAIL tb_divider: %0d cycles for %0d bits", cycles, width);
    end
    if (overflow != too_big || (!too_big && quotient != 23'(expected))) begin
      errors++;
      $display("FAIL tb_divider: %0d / %0d in %0d bits gave %0d (overflow %0d)", a, b, width,
               quotient, overflow);
    end
  endtask

  initial begin
    longint a, b;
    int width;
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // The calibration's own cases
    divide(118668, 115, 12);
    divide(64'd581077094400, 4636800, 23);
    divide(41280, 1280, 7);

    // Random operands, each width, some overflowing
    repeat (300) begin
      width = (checked % 3 == 0) ? 7 : (checked % 3 == 1) ? 12 : 23;
      b = 1 + ({$urandom(seed)} % (longint'(1) << (1 + $urandom(seed) % 30)));
      a = b * ({$urandom(seed)} % (longint'(1) << width)) + ({$urandom(seed)} % b);
      if ($urandom(seed) % 8 == 0) a = b << width;
      while (a >= (longint'(1) << 44)) a = a >> 1;
      divide(a, b, width);
    end
    divide(1234, 0, 12);

    if (errors > 0) $fatal(1, "tb_divider: %0d errors", errors);
    $display("PASS tb_divider (%0d divisions)", checked);
    $finish;
  end

endmodule
