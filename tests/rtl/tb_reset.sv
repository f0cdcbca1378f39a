// Reset test: every output of the co-simulation top is known from reset on

`timescale 1ps / 1ps

module tb_reset;

  localparam int PERIOD = 20000;

  logic clk = 1'b0;
  logic rst_n;
  logic [8:0] q;
  logic [7:0] wf, wb;
  logic [11:0] c;
  wire [0:59] out_bus;
  int errors = 0;
  int checks = 0;
  logic [0:59] ever_unknown = '0;

  wire [0:38] in_bus = {clk, rst_n, q[0], q[1], q[2], q[3], q[4], q[5], q[6], q[7], q[8],
                        wf[0], wf[1], wf[2], wf[3], wf[4], wf[5], wf[6], wf[7],
                        wb[0], wb[1], wb[2], wb[3], wb[4], wb[5], wb[6], wb[7],
                        c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7], c[8], c[9], c[10], c[11]};

  comiro_cosim dut (
    .in_0_31(in_bus[0:31]),
    .in_32_38(in_bus[32:38]),
    .out_0_31(out_bus[0:31]),
    .out_32_59(out_bus[32:59])
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input string when);
    checks++;
    for (int k = 0; k < 60; k++)
      if (out_bus[k] !== 1'b0 && out_bus[k] !== 1'b1) ever_unknown[k] = 1'b1;
    if ($isunknown(out_bus)) begin
      errors++;
      $error("unknown output %b %s", out_bus, when);
    end
  endtask

  // The TDC and counter inputs stay unknown until the IRO starts
  initial begin
    rst_n = 1'b0;
    q = 'x;
    wf = 'x;
    wb = 'x;
    c = 'x;
    #1 check("just after reset");

    repeat (3) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
    for (int e = 0; e < 60; e++) begin
      @(posedge clk);
      if (e == 1) begin
        q = '0;
        wf = '0;
        wb = '0;
        c = '0;
      end
      #2000 check($sformatf("after rising edge %0d", e));
      @(negedge clk);
      #2000 check($sformatf("after falling edge %0d", e));
    end

    // Reset again in the middle of a run, between edges
    #3000 rst_n = 1'b0;
    #1 check("after a second reset");
    #(3 * PERIOD) check("during the second reset");

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    if (errors > 0) $fatal(1, "tb_reset: %0d checks saw unknown outputs", errors);
    $display("PASS tb_reset (%0d checks)", checks);
    $finish;
  end

endmodule
