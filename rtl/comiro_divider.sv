// Sequential unsigned divider for the calibration, one quotient bit a cycle. The caller gives
// the number of quotient bits, and a quotient that would not fit, or a zero divisor, raises
// overflow. The operands are taken at start.

`timescale 1ps / 1ps

module comiro_divider #(
  parameter int DIVIDEND_WIDTH = 44,
  parameter int DIVISOR_WIDTH = 31,
  parameter int QUOTIENT_WIDTH = 23
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic [DIVIDEND_WIDTH-1:0] dividend,
  input  logic [DIVISOR_WIDTH-1:0]  divisor,
  input  logic [4:0]                bits,
  output logic                      busy,
  output logic                      done,
  output logic [QUOTIENT_WIDTH-1:0] quotient,
  output logic                      overflow
);

  logic [DIVISOR_WIDTH-1:0] remainder;
  logic [DIVISOR_WIDTH-1:0] divisor_held;
  logic [DIVIDEND_WIDTH-1:0] low;
  logic [4:0] left;

  logic [DIVIDEND_WIDTH-1:0] high;
  logic [DIVISOR_WIDTH:0] trial;

  assign high = dividend >> bits;
  assign trial = {remainder, low[DIVIDEND_WIDTH-1]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor_held <= '0;
      low <= '0;
      left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      quotient <= '0;
      overflow <= 1'b0;
    end else if (start) begin
      remainder <= high[DIVISOR_WIDTH-1:0];
      divisor_held <= divisor;
      low <= dividend << (6'(DIVIDEND_WIDTH) - {1'b0, bits});
      left <= bits;
      busy <= (bits != 5'd0);
      done <= (bits == 5'd0);
      quotient <= '0;
      overflow <= (divisor == '0) || (high >= DIVIDEND_WIDTH'(divisor));
    end else if (busy) begin
      if (trial >= {1'b0, divisor_held}) begin
        remainder <= DIVISOR_WIDTH'(trial - {1'b0, divisor_held});
        quotient <= {quotient[QUOTIENT_WIDTH-2:0], 1'b1};
      end else begin
        remainder <= trial[DIVISOR_WIDTH-1:0];
        quotient <= {quotient[QUOTIENT_WIDTH-2:0], 1'b0};
      end
      low <= low << 1;
      left <= left - 5'd1;
      busy <= (left != 5'd1);
      done <= (left == 5'd1);
    end else begin
      done <= 1'b0;
    end

endmodule
