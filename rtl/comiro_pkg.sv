// Shared decode helpers for the IRO-TDC

`timescale 1ps / 1ps

package comiro_pkg;

  function automatic logic [3:0] popcount9(input logic [8:0] bits);
    popcount9 = '0;
    for (int j = 0; j < 9; j++) popcount9 += {3'b000, bits[j]};
  endfunction

  function automatic logic [3:0] popcount8(input logic [7:0] bits);
    popcount8 = '0;
    for (int j = 0; j < 8; j++) popcount8 += {3'b000, bits[j]};
  endfunction

  // Fine phase 0..17 of the sampled taps (s[j] = q[j] xor (j odd))
  function automatic logic [4:0] fine_phase(input logic [8:0] q);
    logic [8:0] s;
    logic [3:0] ones;
    s = q ^ 9'b010101010;
    ones = popcount9(s);
    fine_phase = s[0] ? 5'(ones) - 5'd1 : 5'd17 - 5'(ones);
  endfunction

  // Count 0..15 of an eight-stage Johnson counter whose stage 0 takes the complement of stage 7
  function automatic logic [3:0] johnson_count(input logic [7:0] w);
    logic [4:0] ones;
    ones = {1'b0, popcount8(w)};
    johnson_count = w[0] ? ones[3:0] : 4'(5'd16 - ones);
  endfunction

  // Unwrapped phase 18 (F - B) + fine, modulo 288
  function automatic logic [8:0] tdc_phase(input logic [8:0] q, input logic [7:0] wf,
                                           input logic [7:0] wb);
    logic [3:0] turns;
    turns = johnson_count(wf) - johnson_count(wb);
    tdc_phase = 9'd18 * {5'b0, turns} + {4'b0, fine_phase(q)};
  endfunction

endpackage
