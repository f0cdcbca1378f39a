// Integral path checks: Ki with the hold scale, rounding, negation, saturation, rail flag, DAC
// lines and their noise shaping, and the estimator's update over whole sequences

`timescale 1ps / 1ps

module tb_integrator;

  import comiro_pkg::*;

  localparam string NAME = "tb_integrator";

  `include "tb_sequence.svh"

  logic chop_enable = 1'b1;
  logic estimator_enable = 1'b0;
  logic [4:0] ki_mantissa = 5'd16;
  logic [3:0] ki_shift = 4'd8;
  logic integrate = 1'b0;
  logic [1:0] boost = 2'd0;
  logic load = 1'b0;
  logic [17:0] load_value = '0;
  logic offset_write = 1'b0;
  logic [15:0] offset_value = '0;
  logic dac_force = 1'b0;
  logic [9:0] dac_force_code = '0;
  wire [30:0] u;
  wire [4:0] d;
  wire [9:0] dac_code;
  wire signed [15:0] offset;
  wire rail;

  int seed = 11;

  comiro_integrator dut (
    .clk(clk), .rst_n(rst_n), .step(step), .usable(usable), .sign(sign),
    .sequence_end(sequence_end), .releasing(releasing), .chop_enable(chop_enable),
    .estimator_enable(estimator_enable), .hold(hold), .ki_mantissa(ki_mantissa),
    .ki_shift(ki_shift), .integrate(integrate), .boost(boost), .load(load), .load_value(load_value),
    .offset_write(offset_write), .offset_value(offset_value), .dac_force(dac_force),
    .dac_force_code(dac_force_code), .u(u), .d(d), .dac_code(dac_code), .offset(offset),
    .rail(rail)
  );

  function automatic longint floor_shift(input longint value, input int shift);
    longint divisor;
    divisor = longint'(1) << shift;
    return (value >= 0) ? value / divisor : -((-value + divisor - 1) / divisor);
  endfunction

  // Increment in 1/256 DAC code, as the datapath must round it
  function automatic longint increment(input int code, input int estimate, input int m, input int s,
                                       input int h, input bit chopped, input bit estimating,
                                       input int raised);
    longint value, scale;
    value = longint'(code) * 256 - (estimating ? longint'(estimate) : 0);
    scale = chopped ? longint'(hold_scale(6'(h))) : 1024;
    return floor_shift(value * m * scale + (longint'(1) << (s + 9 - raised)), s + 10 - raised);
  endfunction

  task automatic load_acc(input logic [17:0] value);
    @(negedge clk);
    load = 1'b1;
    load_value = value;
    @(negedge clk);
    load = 1'b0;
  endtask

  // One code through the datapath, checked against the expected increment
  task automatic one_code(input int code, input bit code_sign);
    logic [17:0] previous;
    longint expected, result;
    @(negedge clk);
    previous = dut.acc;
    step = code_sign ? 9'(code) : 9'(-code);
    sign = code_sign;
    usable = 1'b1;
    integrate = 1'b1;
    @(negedge clk);
    usable = 1'b0;
    integrate = 1'b0;
    expected = longint'(previous) + increment(code, 0, ki_mantissa, ki_shift, hold, chop_enable, 1'b0,
                                              boost);
    if (expected < 0) expected = 0;
    if (expected > 262143) expected = 262143;
    result = dut.acc;
    if (result != expected)
      fail($sformatf("code %0d sign %0d m %0d s %0d boost %0d h %0d chop %0d: acc %0d, expected %0d",
                     code, code_sign, ki_mantissa, ki_shift, boost, hold, chop_enable, result,
                     expected));
  endtask

  task automatic check_scale();
    real ratio;
    for (int h = 2; h < 64; h++) begin
      ratio = hold_scale(6'(h)) / (1024.0 * h / (h - 1));
      if (ratio > 1.0005 || ratio < 0.9995) fail($sformatf("hold scale of %0d off by %f", h, ratio));
    end
  endtask

  task automatic check_gain();
    // Ki = 1/16 without chop moves 5 TDC LSB into 5/16 of a DAC code
    chop_enable = 1'b0;
    load_acc({10'd512, 8'h00});
    one_code(5, 1'b1);
    if (dut.acc != {10'd512, 8'd80}) fail($sformatf("Ki 1/16: acc %0d", dut.acc));

    // The same with chop and a hold of 16 gains 16/15
    chop_enable = 1'b1;
    load_acc({10'd512, 8'h00});
    one_code(15, 1'b1);
    if (dut.acc != {10'd512, 8'd0} + 18'd256) fail($sformatf("Ki 16/15: acc %0d", dut.acc));

    // The raised gain after a calibration: 5 LSB into 20/16 of a code, and 5/16 again after it
    chop_enable = 1'b0;
    boost = 2'd2;
    load_acc({10'd512, 8'h00});
    one_code(5, 1'b1);
    if (dut.acc != {10'd513, 8'd64}) fail($sformatf("Ki 4/16: acc %0d", dut.acc));
    boost = 2'd0;
    load_acc({10'd512, 8'h00});
    one_code(5, 1'b1);
    if (dut.acc != {10'd512, 8'd80}) fail($sformatf("Ki back to 1/16: acc %0d", dut.acc));

    // Random codes, gains and holds, both signs
    repeat (400) begin
      ki_mantissa = 5'($urandom(seed) % 32);
      ki_shift = 4'($urandom(seed) % 16);
      hold = 6'(2 + $urandom(seed) % 62);
      chop_enable = 1'($urandom(seed) % 2);
      boost = 2'($urandom(seed) % 3);
      load_acc(18'(65536 + $urandom(seed) % 131072));
      one_code($signed($urandom(seed) % 288) - 144, 1'($urandom(seed) % 2));
    end
    boost = 2'd0;
  endtask

  task automatic check_hold_and_mask();
    logic [17:0] previous;
    ki_mantissa = 5'd31;
    ki_shift = 4'd2;
    load_acc({10'd300, 8'd0});
    previous = dut.acc;
    @(negedge clk);
    step = 9'd40;
    sign = 1'b1;
    usable = 1'b0;
    integrate = 1'b1;
    @(negedge clk);
    usable = 1'b1;
    integrate = 1'b0;
    @(negedge clk);
    usable = 1'b0;
    if (dut.acc != previous) fail("accumulator moved on an unusable code or while held");
  endtask

  task automatic check_saturation_and_rail();
    ki_mantissa = 5'd31;
    ki_shift = 4'd0;
    chop_enable = 1'b0;
    load_acc(18'h3ff00);
    one_code(100, 1'b1);
    if (dut.acc != 18'h3ffff) fail("no saturation at the top");
    load_acc(18'h000ff);
    one_code(-100, 1'b0);
    if (dut.acc != 18'h00000) fail("no saturation at the bottom");

    // Rail after exactly RAIL_CYCLES cycles at an end while integrating
    @(negedge clk);
    integrate = 1'b1;
    repeat (15) @(negedge clk);
    if (rail) fail("rail previous 16 cycles");
    @(negedge clk);
    if (!rail) fail("no rail after 16 cycles");
    integrate = 1'b0;
    @(negedge clk);
    if (rail) fail("rail kept after integration stopped");
  endtask

  task automatic check_lines();
    for (int code = 0; code < 1024; code += 37) begin
      load_acc({10'(code), 8'd0});
      @(negedge clk);
      for (int i = 0; i < 31; i++)
        if (u[i] != (code / 32 > i)) fail($sformatf("code %0d: u%0d", code, i));
      if (d != 5'(code % 32) || dac_code != 10'(code)) fail($sformatf("code %0d: d or code", code));
    end
    dac_force = 1'b1;
    dac_force_code = 10'd1023;
    @(negedge clk);
    @(negedge clk);
    if (u != '1 || d != 5'd31 || dut.acc[17:8] == 10'd1023) fail("forced DAC code");
    dac_force = 1'b0;
  endtask

  // With the accumulator held at code + fraction/256 while integrating, the DAC must read code + 1
  // in exactly fraction of every 256 cycles, and never below code. Forced or not integrating, it
  // must read the code alone.
  task automatic check_dither();
    int fractions[4] = '{64, 1, 255, 0};
    int codes[4] = '{300, 1022, 17, 700};
    int high;
    for (int k = 0; k < 4; k++) begin
      load_acc({10'(codes[k]), 8'(fractions[k])});
      integrate = 1'b1;
      usable = 1'b0;
      @(negedge clk);
      high = 0;
      repeat (256) begin
        @(negedge clk);
        if (dac_code == 10'(codes[k] + 1)) high++;
        else if (dac_code != 10'(codes[k])) fail($sformatf("dither at %0d: code %0d", codes[k], dac_code));
      end
      if (high != fractions[k])
        fail($sformatf("dither at %0d + %0d/256: %0d high cycles", codes[k], fractions[k], high));
      integrate = 1'b0;
      @(negedge clk);
      @(negedge clk);
      if (dac_code != 10'(codes[k])) fail($sformatf("code %0d kept its dither without integration", codes[k]));
    end
    load_acc({10'd1023, 8'd200});
    integrate = 1'b1;
    repeat (8) begin
      @(negedge clk);
      if (dac_code != 10'd1023) fail("dither above code 1023");
    end
    dac_force = 1'b1;
    dac_force_code = 10'd40;
    repeat (4) begin
      @(negedge clk);
      if (dac_code != 10'd40) fail("dither on a forced code");
    end
    dac_force = 1'b0;
    integrate = 1'b0;
    @(negedge clk);
  endtask

  // Runs of HOLD periods, first masked, with codes x + o and x - o after negation
  task automatic sequence_of(input real x, input real o, input bit clean);
    for (int run = 0; run < 2; run++)
      for (int k = 0; k < hold; k++) begin
        @(negedge clk);
        sign = (run == 0);
        usable = (k != 0);
        integrate = clean || k != 3;
        step = 9'($rtoi(run == 0 ? x + o : -(x - o)));
        sequence_end = (run == 1) && (k == hold - 1);
      end
    @(negedge clk);
    usable = 1'b0;
    sequence_end = 1'b0;
    integrate = 1'b0;
  endtask

  task automatic check_estimator();
    int previous;
    chop_enable = 1'b1;
    estimator_enable = 1'b1;
    ki_mantissa = 5'd0;
    hold = 6'd16;
    load_acc({10'd512, 8'd0});

    // The preset is loaded by a write
    @(negedge clk);
    offset_write = 1'b1;
    offset_value = 16'd256;
    @(negedge clk);
    offset_write = 1'b0;
    if (offset != 16'sd256) fail("offset preset not loaded");

    // A sequence with one code not integrated leaves the estimate alone
    sequence_of(0.0, 3.0, 1'b0);
    if (offset != 16'sd256) fail("estimate moved on a sequence that was not integrated");

    // The first whole sequence moves it by (30 (768 - 256) 256 >> 9) / 256
    sequence_of(0.0, 3.0, 1'b1);
    previous = 256 + (30 * 512 * 256 >>> 9) / 256;
    if (offset != 16'(previous)) fail($sformatf("estimate %0d after one sequence, expected %0d", offset, previous));

    // It settles on the offset, whatever the common code
    repeat (120) sequence_of(2.0, 3.0, 1'b1);
    if (offset < 16'sd760 || offset > 16'sd776) fail($sformatf("estimate %0d, expected 768", offset));
    estimator_enable = 1'b0;
  endtask

  initial begin
    release_reset();
    check_scale();
    check_gain();
    check_hold_and_mask();
    check_saturation_and_rail();
    check_lines();
    check_dither();
    check_estimator();
    finish();
  end

endmodule
