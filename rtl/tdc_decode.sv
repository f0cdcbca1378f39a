// Turns the sampled IRO state into one phase step per reference period. The sampler and wrap
// counter outputs change just after the rising reference edge, so we take them on the falling
// edge, where no clock-tree delay can race them, and decode them at the next rising edge. The
// step is the change of the unwrapped phase since the previous sample, before any negation.

`timescale 1ps / 1ps

module tdc_decode #(
  parameter int GLITCH_LIMIT = 4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              capture,
  input  logic              valid,
  input  logic [8:0]        q,
  input  logic [7:0]        wf,
  input  logic [7:0]        wb,
  output logic signed [8:0] step
);

  import comiro_pkg::*;

  logic [8:0] q_sample;
  logic [7:0] wf_sample, wb_sample;

  logic [8:0] phase_last;
  logic [4:0] fine_last;
  logic valid_last;

  logic [8:0] phase_now;
  logic [4:0] fine_now;
  logic signed [9:0] step_full;
  logic signed [9:0] step_fine;
  logic signed [8:0] step_kept;
  logic [8:0] phase_kept;
  logic glitch;

  // Falling-edge capture, only while the IRO runs so that a stopped TDC holds its last sample
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      q_sample <= '0;
      wf_sample <= '0;
      wb_sample <= '0;
    end else if (capture) begin
      q_sample <= q;
      wf_sample <= wf;
      wb_sample <= wb;
    end

  // Phase step of the period
  always_comb begin
    phase_now = tdc_phase(q_sample, wf_sample, wb_sample);
    fine_now = fine_phase(q_sample);

    step_full = 10'(phase_now) - 10'(phase_last);
    if (step_full >= 10'sd144) step_full -= 10'sd288;
    else if (step_full < -10'sd144) step_full += 10'sd288;

    step_fine = 10'(fine_now) - 10'(fine_last);
    if (step_fine >= 10'sd9) step_fine -= 10'sd18;
    else if (step_fine < -10'sd9) step_fine += 10'sd18;

    // A sample taken just as the IRO wraps can pair a new fine phase with a Johnson count that
    // is one turn old, which reads exactly 18 LSB off. When the previous step and the fine-only
    // step are both small, we take such a jump to be that race and keep the fine-only step,
    // and correct the stored phase so that the next step starts from the right place. A real
    // jump taken for the race loses 18 LSB once, and a second one in a row is taken as real.
    glitch = valid && valid_last
             && (step <= 9'(GLITCH_LIMIT)) && (step >= -9'(GLITCH_LIMIT))
             && (step_fine <= 10'(GLITCH_LIMIT)) && (step_fine >= -10'(GLITCH_LIMIT))
             && ((step_full - step_fine == 10'sd18) || (step_full - step_fine == -10'sd18));

    step_kept = glitch ? 9'(step_fine) : 9'(step_full);
    phase_kept = glitch ? 9'((10'(phase_last) + step_fine + 10'sd288) % 10'sd288) : phase_now;
  end

  // Step out, and the reference for the next period
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step <= '0;
      phase_last <= '0;
      fine_last <= '0;
      valid_last <= 1'b0;
    end else begin
      step <= step_kept;
      phase_last <= phase_kept;
      fine_last <= fine_now;
      valid_last <= valid;
    end

endmodule
