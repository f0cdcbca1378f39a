// Integral path: direction-offset estimator, 18-bit accumulator and DAC code. Each usable code
// has the offset estimate removed with its run's sign and is added with Ki = m 2^-s, raised by
// h/(h - 1) while chopping to make up for the masked period of each run. The top ten bits of
// the accumulator drive the DAC, and while integrating a first-order noise shaper adds the
// fraction's carry. The estimator moves once a sequence, by the sequence's mean signed code
// error over about sixteen sequences.

`timescale 1ps / 1ps

module comiro_integrator #(
  parameter int RAIL_CYCLES = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic signed [8:0] step,
  input  logic              usable,
  input  logic              sign,
  input  logic              sequence_end,
  input  logic              releasing,
  input  logic              chop_enable,
  input  logic              estimator_enable,
  input  logic [5:0]        hold,
  input  logic [4:0]        ki_mantissa,
  input  logic [3:0]        ki_shift,
  input  logic              integrate,
  input  logic [1:0]        boost,
  input  logic              load,
  input  logic [17:0]       load_value,
  input  logic              offset_write,
  input  logic [15:0]       offset_value,
  input  logic              dac_force,
  input  logic [9:0]        dac_force_code,
  output logic [30:0]       u,
  output logic [4:0]        d,
  output logic [15:0]       acc_word,
  output logic [9:0]        dac_code,
  output logic signed [15:0] offset,
  output logic              rail
);

  import comiro_pkg::*;

  localparam logic signed [23:0] ESTIMATE_MAX = 24'sh7fffff;
  localparam logic signed [23:0] ESTIMATE_MIN = -24'sh800000;

  logic [16:0] gain;
  logic signed [23:0] estimate;
  logic signed [24:0] error_sum;
  logic [6:0] error_count;
  logic sequence_clean;
  logic [4:0] rail_count;
  logic [17:0] acc;
  logic [7:0] dither;

  logic signed [9:0] code;
  logic signed [18:0] correction;
  logic signed [18:0] value;
  logic signed [36:0] product;
  logic [4:0] shift;
  logic signed [24:0] rounded;
  logic signed [24:0] sum;
  logic [17:0] acc_next;
  logic [9:0] dac_next;
  logic [8:0] dither_sum;
  logic [10:0] dithered;
  logic estimating;
  logic signed [24:0] error_with;
  logic [6:0] count_with;
  logic signed [32:0] estimate_step;
  logic signed [33:0] estimate_sum;
  logic signed [23:0] estimate_next;

  // Gain, registered because it only changes with the registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gain <= '0;
    else gain <= 17'(ki_mantissa) * 17'(chop_enable ? hold_scale(hold) : 12'd1024);

  assign offset = estimate[23:8];
  assign acc_word = acc[17:2];
  assign estimating = chop_enable && estimator_enable;

  always_comb begin
    // Code with the run's sign, then in 1/256 LSB less the offset estimate
    code = sign ? 10'(step) : -10'(step);
    correction = !estimating ? 19'sd0 : sign ? 19'(offset) : -19'(offset);
    value = (19'(code) <<< 8) - correction;

    // Increment in 1/256 DAC code, rounded to nearest, with Ki raised 2^boost
    shift = 5'(ki_shift) + 5'd10 - 5'(boost);
    product = 37'(value) * $signed({20'd0, gain});
    rounded = 25'((product + (37'sd1 <<< (shift - 5'd1))) >>> shift);

    sum = $signed({7'd0, acc}) + rounded;
    if (load) acc_next = load_value;
    else if (!(integrate && usable)) acc_next = acc;
    else if (sum < 0) acc_next = '0;
    else if (sum > 25'sd262143) acc_next = '1;
    else acc_next = sum[17:0];

    // One DAC code moves the ring by up to 300 ppm, and a code step held for good takes the
    // proportional path several periods to absorb. The noise shaper spreads the fraction over
    // single-cycle steps instead, which the loop averages within a few periods.
    dither_sum = {1'b0, dither} + {1'b0, acc_next[7:0]};
    dithered = {1'b0, acc_next[17:8]} + ((integrate && !dac_force) ? 11'(dither_sum[8]) : 11'd0);
    if (dac_force) dac_next = dac_force_code;
    else if (dithered > 11'd1023) dac_next = 10'd1023;
    else dac_next = dithered[9:0];

    // Signed code error summed over the sequence
    error_with = error_sum + ((estimating && usable) ? (sign ? 25'(value) : -25'(value)) : 25'sd0);
    count_with = error_count + 7'(estimating && usable);
    estimate_step = (33'(error_with) <<< 8) >>> estimator_shift(hold);
    estimate_sum = 34'(estimate) + 34'(estimate_step);
    if (estimate_sum > 34'(ESTIMATE_MAX)) estimate_next = ESTIMATE_MAX;
    else if (estimate_sum < 34'(ESTIMATE_MIN)) estimate_next = ESTIMATE_MIN;
    else estimate_next = estimate_sum[23:0];
  end

  // Accumulator and DAC lines
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc <= {10'd512, 8'h80};
      dither <= '0;
      dac_code <= 10'd512;
      u <= {15'd0, 16'hffff};
      d <= '0;
    end else begin
      acc <= acc_next;
      dither <= (integrate && !dac_force) ? dither_sum[7:0] : 8'd0;
      dac_code <= dac_next;
      for (int i = 0; i < 31; i++) u[i] <= (dac_next[9:5] > 5'(i));
      d <= dac_next[4:0];
    end

  // Estimator, updated at the end of every whole sequence that was integrated throughout
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      estimate <= '0;
      error_sum <= '0;
      error_count <= '0;
      sequence_clean <= 1'b1;
    end else if (offset_write) begin
      estimate <= {offset_value, 8'h00};
      error_sum <= '0;
      error_count <= '0;
      sequence_clean <= 1'b0;
    end else if (releasing || !estimating) begin
      error_sum <= '0;
      error_count <= '0;
      sequence_clean <= 1'b1;
    end else if (sequence_end) begin
      if (sequence_clean && integrate && count_with == 7'({hold - 6'd1, 1'b0}))
        estimate <= estimate_next;
      error_sum <= '0;
      error_count <= '0;
      sequence_clean <= 1'b1;
    end else begin
      error_sum <= error_with;
      error_count <= count_with;
      sequence_clean <= sequence_clean && (integrate || !usable);
    end

  // Rail: the DAC code at an end for RAIL_CYCLES cycles while integrating
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rail_count <= '0;
    else if (!integrate || (acc[17:8] != 10'd0 && acc[17:8] != 10'd1023)) rail_count <= '0;
    else if (rail_count != 5'(RAIL_CYCLES)) rail_count <= rail_count + 5'd1;

  assign rail = (rail_count == 5'(RAIL_CYCLES));

endmodule
