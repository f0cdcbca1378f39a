// Clock, reset and decoded-code inputs of the integrator and lock detector testbenches

  localparam int PERIOD = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic signed [8:0] step = '0;
  logic usable = 1'b0;
  logic sign = 1'b1;
  logic sequence_end = 1'b0;
  logic releasing = 1'b0;
  logic [5:0] hold = 6'd16;

  int errors = 0;

  always #(PERIOD / 2) clk = !clk;

  task automatic fail(input string what);
    errors++;
    $display("FAIL %s: %s", NAME, what);
  endtask

  task automatic release_reset();
    repeat (2) @(posedge clk);
    #(PERIOD / 4) rst_n = 1'b1;
  endtask

  task automatic finish();
    if (errors > 0) $fatal(1, "%s: %0d errors", NAME, errors);
    $display("PASS %s", NAME);
    $finish;
  endtask
