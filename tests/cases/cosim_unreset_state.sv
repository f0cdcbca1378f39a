// Stand-in for comiro_cosim with known outputs and a flip-flop that misses its reset, for the
// reset test's state count: it stays x until the 40th clock edge loads it

`timescale 1ps / 1ps

module comiro_cosim (
  input  wire [0:31] in_0_31,
  input  wire [0:6]  in_32_38,
  output wire [0:31] out_0_31,
  output wire [0:29] out_32_61
);

  logic [5:0] edges = '0;
  logic [3:0] stray;

  always @(posedge in_0_31[0]) begin
    edges <= edges + 6'd1;
    if (edges == 6'd40) stray <= 4'd0;
  end

  assign out_0_31 = '0;
  assign out_32_61 = '0;

endmodule
