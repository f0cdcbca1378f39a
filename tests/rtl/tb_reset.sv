// Reset test: outputs and every variable of the design known from reset on

`timescale 1ps / 1ps

module tb_reset;

  localparam int PERIOD = 20000;
  localparam int OUTPUTS = 62;
  localparam int KEYS = 94 * 94 * 94;

  logic clk = 1'b0;
  logic rst_n;
  logic [8:0] q;
  logic [7:0] wf, wb;
  logic [11:0] c;
  wire [0:OUTPUTS-1] out_bus;
  int errors = 0;
  int checks = 0;
  logic [0:OUTPUTS-1] ever_unknown = '0;
  longint check_times[$];
  string dump_name;

  wire [0:38] in_bus = {clk, rst_n, q[0], q[1], q[2], q[3], q[4], q[5], q[6], q[7], q[8],
                        wf[0], wf[1], wf[2], wf[3], wf[4], wf[5], wf[6], wf[7],
                        wb[0], wb[1], wb[2], wb[3], wb[4], wb[5], wb[6], wb[7],
                        c[0], c[1], c[2], c[3], c[4], c[5], c[6], c[7], c[8], c[9], c[10], c[11]};

  comiro_cosim dut (
    .in_0_31(in_bus[0:31]),
    .in_32_38(in_bus[32:38]),
    .out_0_31(out_bus[0:31]),
    .out_32_61(out_bus[32:61])
  );

  always #(PERIOD / 2) clk = !clk;

  task automatic check(input string when);
    checks++;
    check_times.push_back($time);
    for (int k = 0; k < OUTPUTS; k++)
      if (out_bus[k] !== 1'b0 && out_bus[k] !== 1'b1) ever_unknown[k] = 1'b1;
    if ($isunknown(out_bus)) begin
      errors++;
      $display("unknown output %b %s", out_bus, when);
    end
  endtask

  // Variables of the design are read back from the dump: every variable (flip-flop or
  // combinational) in a module scope under dut, leaving out loop indices and subroutines
  int variable_of[];
  string variable_name[$];
  bit variable_unknown[$];
  bit variable_flagged[$];

  function automatic int key_of(input string id);
    int key;
    key = 0;
    for (int i = id.len() - 1; i >= 0; i--) key = key * 94 + (id[i] - 33);
    return (id.len() > 3) ? -1 : key;
  endfunction

  function automatic bit unknown_char(input byte value);
    return value == "x" || value == "X" || value == "z" || value == "Z";
  endfunction

  function automatic bit has_unknown(input string value);
    for (int i = 0; i < value.len(); i++)
      if (unknown_char(value[i])) return 1'b1;
    return 1'b0;
  endfunction

  int file, fields, key, next_check, outside_depth;
  string line, word1, word2, word3, word4, word5, path[$];
  longint now;
  bit body;

  task judge_state(output int flagged, output int variables);

    variable_of = new[KEYS];
    foreach (variable_of[i]) variable_of[i] = -1;
    file = $fopen(dump_name, "r");
    if (file == 0) begin
      $display("the reset test could not read its dump %s", dump_name);
      flagged = -1;
      variables = 0;
      return;
    end
    body = 1'b0;
    outside_depth = 0;
    next_check = 0;
    now = 0;
    while ($fgets(line, file)) begin
      fields = $sscanf(line, "%s %s %s %s %s", word1, word2, word3, word4, word5);
      if (fields <= 0) continue;
      if (!body) begin
        if (word1 == "$scope") begin
          path.push_back(word3);
          if (outside_depth == 0 && (word2 != "module" && word2 != "begin"
                                     || word3.substr(0, 3) == "$ivl")) outside_depth = path.size();
        end else if (word1 == "$upscope") begin
          if (outside_depth == path.size()) outside_depth = 0;
          path.delete(path.size() - 1);
        end else if (word1 == "$var" && outside_depth == 0 && path.size() >= 2
                     && path[0] == "tb_reset" && path[1] == "dut"
                     && (word2 == "reg" || word2 == "integer" || word2 == "logic")) begin
          key = key_of(word4);
          if (key >= 0 && variable_of[key] < 0) begin
            variable_of[key] = variable_name.size();
            word1 = "";
            foreach (path[i]) word1 = {word1, path[i], "."};
            variable_name.push_back({word1.substr(9, word1.len() - 1), word5});
            variable_unknown.push_back(1'b1);
            variable_flagged.push_back(1'b0);
          end
        end else if (word1 == "$enddefinitions") body = 1'b1;
        continue;
      end

      // Value changes, judged at each check time before the dump moves past it
      if (line[0] == "#") begin
        if ($sscanf(line, "#%d", now) != 1) now = 0;
        while (next_check < check_times.size() && check_times[next_check] < now) begin
          foreach (variable_unknown[i]) if (variable_unknown[i]) variable_flagged[i] = 1'b1;
          next_check++;
        end
      end else if (line[0] == "b") begin
        key = key_of(word2);
        if (key >= 0 && variable_of[key] >= 0) variable_unknown[variable_of[key]] = has_unknown(word1);
      end else if (line[0] == "0" || line[0] == "1" || unknown_char(line[0])) begin
        word2 = word1.substr(1, word1.len() - 1);
        key = key_of(word2);
        if (key >= 0 && variable_of[key] >= 0)
          variable_unknown[variable_of[key]] = unknown_char(line[0]);
      end
    end
    $fclose(file);
    while (next_check < check_times.size()) begin
      foreach (variable_unknown[i]) if (variable_unknown[i]) variable_flagged[i] = 1'b1;
      next_check++;
    end
    flagged = 0;
    foreach (variable_flagged[i])
      if (variable_flagged[i]) begin
        flagged++;
        $display("unknown after reset: %s", variable_name[i]);
      end
    variables = variable_name.size();
  endtask

  // The TDC and counter inputs stay unknown until the IRO starts
  initial begin
    int flagged, variables;
    if (!$value$plusargs("state_dump=%s", dump_name)) dump_name = "tb_reset_state.vcd";
    $dumpfile(dump_name);
    $dumpvars(0, dut);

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

    $dumpflush;
    judge_state(flagged, variables);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $display("unknown_state = %0d", flagged);
    $display("state_variables = %0d", variables);
    if (errors > 0 || flagged != 0 || variables == 0)
      $fatal(1, "tb_reset: %0d checks saw unknown outputs, %0d variables unknown", errors, flagged);
    $display("PASS tb_reset (%0d checks, %0d variables)", checks, variables);
    $finish;
  end

endmodule
