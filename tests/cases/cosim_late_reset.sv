// Stand-in for comiro_cosim whose outputs come out of reset as x on one clock edge only

`timescale 1ps / 1ps

module comiro_cosim (
  input  wire [0:31] in_0_31,
  input  wire [0:6]  in_32_38,
  output wire [0:31] out_0_31,
  output wire [0:29] out_32_61
);

  logic [3:0] edges = '0;
  always @(posedge in_0_31[0]) edges <= edges + 4'd1;

  assign out_0_31 = (edges == 4'd5) ? {32{1'bx}} : '0;
  assign out_32_61 = '0;

endmodule
