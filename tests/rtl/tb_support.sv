// Testbench model of the IRO, sampler and wrap counter outputs

`timescale 1ps / 1ps

package tb_support;

  function automatic logic [8:0] taps_for(input int fine);
    logic [8:0] s;
    for (int j = 0; j < 9; j++) s[j] = (fine >= j) && (fine < j + 9);
    return s ^ 9'b010101010;
  endfunction

  function automatic logic [7:0] johnson_for(input int count);
    logic [7:0] w;
    int k;
    k = ((count % 16) + 16) % 16;
    for (int i = 0; i < 8; i++) w[i] = (k <= 8) ? (i < k) : (i >= k - 8);
    return w;
  endfunction

  function automatic int floor_div(input int value, input int divisor);
    return (value >= 0) ? value / divisor : -((-value + divisor - 1) / divisor);
  endfunction

  function automatic int wrap_code(input int value);
    int v;
    v = ((value % 288) + 288) % 288;
    return (v >= 144) ? v - 288 : v;
  endfunction

  // Absolute IRO phase in LSB with the two wrap counts it has produced
  class iro_model;
    int phase;
    int forward_wraps;
    int backward_wraps;

    function new(input int start);
      phase = start;
      forward_wraps = 0;
      backward_wraps = 0;
    endfunction

    function void move(input int step);
      int turns_before, turns_after;
      turns_before = floor_div(phase, 18);
      phase += step;
      turns_after = floor_div(phase, 18);
      if (turns_after > turns_before) forward_wraps += turns_after - turns_before;
      else backward_wraps += turns_before - turns_after;
    endfunction

    function logic [8:0] q();
      return taps_for(phase - 18 * floor_div(phase, 18));
    endfunction

    function logic [7:0] wf(input int stale = 0);
      return johnson_for(forward_wraps - stale);
    endfunction

    function logic [7:0] wb(input int stale = 0);
      return johnson_for(backward_wraps - stale);
    endfunction
  endclass

endpackage
