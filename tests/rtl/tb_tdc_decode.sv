// Decoder checks: tap and Johnson patterns, wraps, the wrap race, falling-edge capture and a
// stopped IRO

`timescale 1ps / 1ps

module tb_tdc_decode;

  import comiro_pkg::*;
  import tb_support::*;

  localparam int PERIOD = 20000;
  localparam int PERIODS = 400;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic capture = 1'b0;
  logic valid = 1'b0;
  logic [8:0] q = '0;
  logic [7:0] wf = '0;
  logic [7:0] wb = '0;
  logic signed [8:0] step;

  int errors = 0;
  int seed = 7;
  int checked = 0;

  // Per period: intended step, whether the IRO ran, and a stale count to inject
  int intended[PERIODS];
  logic applied_run[PERIODS];
  int stale_forward[PERIODS];
  int stale_backward[PERIODS];
  int run_plan[PERIODS];

  iro_model iro;
  int steps[11];
  int expected[11];

  tdc_decode dut (
    .clk(clk),
    .rst_n(rst_n),
    .capture(capture),
    .valid(valid),
    .q(q),
    .wf(wf),
    .wb(wb),
    .step(step)
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic fail(input string what);
    errors++;
    $error("%s", what);
  endtask

  // Pattern decode
  task automatic check_patterns();
    for (int fine = 0; fine < 18; fine++)
      if (fine_phase(taps_for(fine)) != 5'(fine))
        fail($sformatf("fine %0d decoded as %0d", fine, fine_phase(taps_for(fine))));
    for (int count = 0; count < 16; count++)
      if (johnson_count(johnson_for(count)) != 4'(count))
        fail($sformatf("Johnson %0d decoded as %0d", count, johnson_count(johnson_for(count))));
    for (int f = 0; f < 16; f++)
      for (int b = 0; b < 16; b++)
        for (int fine = 0; fine < 18; fine += 17) begin
          int expected;
          expected = ((18 * (f - b) + fine) % 288 + 288) % 288;
          if (tdc_phase(taps_for(fine), johnson_for(f), johnson_for(b)) != 9'(expected))
            fail($sformatf("phase F %0d B %0d fine %0d", f, b, fine));
        end
  endtask

  // Period plan
  task automatic plan();
    int k;
    for (k = 0; k < PERIODS; k++) begin
      intended[k] = 0;
      stale_forward[k] = 0;
      stale_backward[k] = 0;
      run_plan[k] = (k >= 3);
    end

    // Small steps through a forward and a backward wrap
    for (k = 10; k < 30; k++) intended[k] = 3;
    for (k = 30; k < 60; k++) intended[k] = -4;

    // Largest steps either way
    for (k = 60; k < 68; k++) intended[k] = (k % 3 == 0) ? -144 : 143;
    intended[68] = 100;
    intended[69] = -77;

    // Forward wrap race: the sample after a wrap sees the old forward count
    for (k = 70; k < 90; k++) intended[k] = 1;
    stale_forward[75] = 1;
    stale_forward[93] = 1;

    // Backward wrap race
    for (k = 100; k < 120; k++) intended[k] = -1;
    stale_backward[105] = 1;
    stale_backward[112] = 1;

    // Steady and random steps, keeping clear of jumps that read as the race
    for (k = 130; k < 330; k++) begin
      intended[k] = (k < 200) ? 5 : $random(seed) % 81;
      if ((intended[k - 1] <= 4) && (intended[k - 1] >= -4)
          && ((intended[k] >= 14 && intended[k] <= 22) || (intended[k] <= -14 && intended[k] >= -22)))
        intended[k] = 9;
    end

    // IRO stopped and restarted
    for (k = 340; k < 344; k++) run_plan[k] = 0;
    for (k = 344; k < PERIODS; k++) intended[k] = 2;
  endtask

  // The TDC outputs change 1 ps after each rising edge and are unknown from 15 ns after it,
  // so only a capture near the falling edge reads them
  initial begin
    check_patterns();
    plan();
    iro = new(9);
    q = iro.q();
    wf = iro.wf();
    wb = iro.wb();

    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;

    for (int e = 0; e < PERIODS; e++) begin
      @(posedge clk);
      applied_run[e] = capture;

      // Motion of the period that ended at this edge, then the new sample
      #1;
      if (e > 0 && applied_run[e - 1]) iro.move(intended[e - 1]);
      q = iro.q();
      wf = iro.wf(stale_forward[e]);
      wb = iro.wb(stale_backward[e]);

      // The step now shown belongs to the period from edge e-2 to e-1
      #1000;
      if (e >= 3 && applied_run[e - 1] && applied_run[e - 2] && applied_run[e - 3]) begin
        checked++;
        if (step !== 9'(intended[e - 2]))
          fail($sformatf("edge %0d step %0d, expected %0d", e, step, intended[e - 2]));
      end

      #(PERIOD / 2 - 1001 - 500);
      capture = run_plan[e];
      valid = (e >= 1) && applied_run[e] && applied_run[e - 1];
      #(PERIOD / 4 + 500);
      q = 'x;
      wf = 'x;
      wb = 'x;
    end

    // Jumps of 18 + 1 after small steps read as the race. A run of them is repaid by the next
    // step, and a lone one loses 18 LSB once.
    rst_n = 1'b0;
    #PERIOD rst_n = 1'b1;
    capture = 1'b1;
    valid = 1'b1;
    begin
      steps = '{1, 1, 19, 19, 19, 19, 1, 1, 20, 1, 1};
      expected = '{1, 1, 1, 37, 19, 19, 1, 1, 2, 1, 1};
      for (int e = 0; e < 14; e++) begin
        @(posedge clk);
        #1;
        if (e >= 1 && e <= 11) iro.move(steps[e - 1]);
        q = iro.q();
        wf = iro.wf();
        wb = iro.wb();
        #1000;
        if (e >= 2 && e <= 12 && step !== 9'(expected[e - 2]))
          fail($sformatf("jump test step %0d is %0d, expected %0d", e - 2, step, expected[e - 2]));
      end
    end

    if (checked < 300) fail($sformatf("only %0d steps checked", checked));
    if (errors > 0) $fatal(1, "tb_tdc_decode: %0d errors", errors);
    $display("PASS tb_tdc_decode (%0d steps)", checked);
    $finish;
  end

endmodule
