// Controller checks around a model of the IRO-TDC: start-up timing, pfd_en and order on the
// falling edge, chop, the accumulator with its Ki shifts and saturation, and the DAC code

`timescale 1ps / 1ps

module tb_comiro_ctrl #(
  parameter int DAC = 512,
  parameter int KI_SHIFT_A = 4,
  parameter int KI_SHIFT_B = 15,
  parameter bit CHOP = 1'b1,
  parameter int CHOP_HOLD = 16,
  parameter int RING_EN_CYCLE = 0,
  parameter int CNT_REL_CYCLE = 1,
  parameter int PFD_EN_CYCLE = 2,
  parameter int INT_EN_CYCLE = 4,
  parameter int STEP = 3,
  parameter int REVERSE_CYCLE = 1000,
  parameter int CYCLES = 200,
  parameter bit EXPECT_SATURATION = 1'b0
);

  import tb_support::*;

  localparam int PERIOD = 20000;
  localparam int ACC_MAX = 262143;
  localparam int KI_UNITS = ((KI_SHIFT_A >= 0 && KI_SHIFT_A <= 8) ? (1 << (8 - KI_SHIFT_A)) : 0)
                          + ((KI_SHIFT_B >= 0 && KI_SHIFT_B <= 8) ? (1 << (8 - KI_SHIFT_B)) : 0);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [8:0] q;
  logic [7:0] wf, wb;
  logic [11:0] c = '0;
  logic [30:0] u;
  logic [4:0] d, band, n;
  logic [3:0] icp;
  logic pfd_en, pump_force, order, fwd, iro_run, ring_en, cnt_rst, fc_gate, fc_clear, pd;

  int errors = 0;
  int integrated = 0;
  int order_run = 0;
  int order_runs = 0;
  logic order_seen;
  logic applied_order_last;
  int at_top = 0;
  int at_bottom = 0;
  time last_negedge = 0;

  iro_model iro;

  comiro_ctrl #(
    .DAC(DAC),
    .KI_SHIFT_A(KI_SHIFT_A),
    .KI_SHIFT_B(KI_SHIFT_B),
    .CHOP(CHOP),
    .CHOP_HOLD(CHOP_HOLD),
    .RING_EN_CYCLE(RING_EN_CYCLE),
    .CNT_REL_CYCLE(CNT_REL_CYCLE),
    .PFD_EN_CYCLE(PFD_EN_CYCLE),
    .INT_EN_CYCLE(INT_EN_CYCLE)
  ) dut (.*);

  always #(PERIOD / 2) clk = !clk;

  task automatic fail(input string what);
    errors++;
    $error("%s", what);
  endtask

  function automatic bit reached(input int cycle, input int start);
    return (start < 255) && (cycle >= start);
  endfunction

  // pfd_en and order may only move on a falling edge
  always @(negedge clk) last_negedge = $time;
  always @(pfd_en or order)
    if (rst_n && $time > 0 && $time != last_negedge)
      fail($sformatf("pfd_en or order changed at %0t, away from a falling edge", $time));

  int cycle;
  int acc_before;
  int acc_expected;
  int step_now;
  logic applied_order;

  initial begin
    iro = new(4);
    q = iro.q();
    wf = iro.wf();
    wb = iro.wb();

    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    // Two synchroniser edges, then cycle 0
    repeat (2) @(posedge clk);
    #1000;
    if (!cnt_rst || ring_en || iro_run || pfd_en) fail("outputs left reset before cycle 0");
    acc_expected = (DAC << 8) + 128;

    for (cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      applied_order = order;
      acc_before = dut.acc;

      // IRO motion of the period that ended here, then the new sample
      #100;
      step_now = (cycle >= REVERSE_CYCLE) ? -STEP : STEP;
      if (cycle > 0 && dut.decoder.run_history[0])
        iro.move(order_seen ? step_now : -step_now);
      order_seen = applied_order;
      q = iro.q();
      wf = iro.wf();
      wb = iro.wb();

      #1000;

      // Start-up outputs
      if (ring_en !== reached(cycle, RING_EN_CYCLE) || iro_run !== reached(cycle, RING_EN_CYCLE))
        fail($sformatf("cycle %0d ring_en %b iro_run %b", cycle, ring_en, iro_run));
      if (cnt_rst !== !reached(cycle, CNT_REL_CYCLE))
        fail($sformatf("cycle %0d cnt_rst %b", cycle, cnt_rst));
      if (pfd_en !== reached(cycle - 1, PFD_EN_CYCLE))
        fail($sformatf("cycle %0d pfd_en %b before the falling edge", cycle, pfd_en));

      // Accumulator: the first code is valid at cycle RING_EN_CYCLE + 4
      if (reached(cycle, INT_EN_CYCLE) && cycle >= RING_EN_CYCLE + 4) begin
        int sum;
        sum = acc_expected + KI_UNITS * ((cycle - 2 >= REVERSE_CYCLE) ? -STEP : STEP);
        acc_expected = (sum < 0) ? 0 : (sum > ACC_MAX) ? ACC_MAX : sum;
        integrated++;
      end
      if (dut.acc !== 18'(acc_expected))
        fail($sformatf("cycle %0d acc %0d, expected %0d (was %0d)", cycle, dut.acc, acc_expected, acc_before));

      // DAC code lines
      for (int i = 0; i < 31; i++)
        if (u[i] !== (i < int'(dut.acc[17:13])))
          fail($sformatf("cycle %0d u%0d = %b for code %0d", cycle, i, u[i], dut.acc[17:8]));
      if (d !== dut.acc[12:8]) fail($sformatf("cycle %0d d = %0d", cycle, d));

      if (dut.acc == 18'(ACC_MAX)) at_top++;
      if (dut.acc == 18'd0) at_bottom++;

      // Held settings
      if (band !== 5'd16 || icp !== 4'd4 || n !== 5'd24) fail($sformatf("cycle %0d presets wrong", cycle));
      if (pump_force !== 1'b0 || fwd !== 1'b0 || fc_gate !== 1'b0 || fc_clear !== 1'b1 || pd !== 1'b0)
        fail($sformatf("cycle %0d held controls wrong", cycle));

      #(PERIOD / 2);
      if (pfd_en !== reached(cycle, PFD_EN_CYCLE))
        fail($sformatf("cycle %0d pfd_en %b after the falling edge", cycle, pfd_en));
    end

    if (integrated == 0 && INT_EN_CYCLE < CYCLES) fail("nothing integrated");
    if (CHOP && order_runs < 2) fail("order never swapped");
    if (EXPECT_SATURATION && (at_top < 3 || at_bottom < 3))
      fail($sformatf("saturation not exercised (%0d cycles at the top, %0d at the bottom)", at_top, at_bottom));
    if (errors > 0) $fatal(1, "tb_comiro_ctrl: %0d errors", errors);
    $display("PASS tb_comiro_ctrl KI %0d/256 CHOP %0d INT_EN %0d (%0d integrations, %0d order runs)",
             KI_UNITS, CHOP, INT_EN_CYCLE, integrated, order_runs);
    $finish;
  end

  // Order seen at each edge: held CHOP_HOLD edges, then swapped (or always 1 without chop)
  always @(posedge clk)
    if (rst_n && dut.reset_n) begin
      if (!CHOP && order !== 1'b1) fail("order left 1 with chop off");
      if (CHOP) begin
        if (order_run > 0 && order !== applied_order_last) begin
          if (order_run != CHOP_HOLD) fail($sformatf("order held %0d edges", order_run));
          order_runs++;
          order_run = 1;
        end else begin
          order_run++;
        end
      end
      applied_order_last = order;
    end

endmodule
