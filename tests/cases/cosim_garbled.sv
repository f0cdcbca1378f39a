// Deliberately broken Verilog for the reset count test: it must fail to build
module comiro_cosim (input wire [0:31] in_0_31
  assign = ;
