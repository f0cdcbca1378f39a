// Stand-in for comiro_cosim whose outputs 3 and 60 never leave x, for the reset count's test

`timescale 1ps / 1ps

module comiro_cosim (
  input  wire [0:31] in_0_31,
  input  wire [0:6]  in_32_38,
  output wire [0:31] out_0_31,
  output wire [0:29] out_32_61
);

  assign out_0_31 = {3'b000, 1'bx, 28'd0};
  assign out_32_61 = {28'd0, 1'bx, 1'b0};

endmodule
