// Decodes the sampled IRO state into one signed code per reference period. Each rising edge
// registers the sampler and wrap counter outputs, which still hold the sample of the previous
// edge, and the code is the difference between that unwrapped phase and the one before it.
// The order and run pins are pipelined alongside, so the code is negated with the order that
// iro_ctrl actually applied to the period, and it is marked valid only when both samples were
// taken with the IRO running.

`timescale 1ps / 1ps

module tdc_decode #(
  parameter int GLITCH_LIMIT = 4
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              order_pin,
  input  logic              run_pin,
  input  logic [8:0]        q,
  input  logic [7:0]        wf,
  input  logic [7:0]        wb,
  output logic signed [8:0] code,
  output logic              valid
);

  import comiro_pkg::*;

  logic [8:0] q_sample;
  logic [7:0] wf_sample, wb_sample;

  // Pin history, index 0 being the value seen at the latest edge
  logic [2:0] order_history;
  logic [2:0] run_history;

  logic [8:0] phase_last;
  logic [4:0] fine_last;
  logic signed [8:0] code_last;
  logic valid_last;

  logic [8:0] phase_now;
  logic [4:0] fine_now;
  logic signed [9:0] step_full;
  logic signed [9:0] step_fine;
  logic signed [9:0] step_kept;
  logic [8:0] phase_kept;
  logic glitch;

  // Input registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q_sample <= '0;
      wf_sample <= '0;
      wb_sample <= '0;
      order_history <= '1;
      run_history <= '0;
    end else begin
      q_sample <= q;
      wf_sample <= wf;
      wb_sample <= wb;
      order_history <= {order_history[1:0], order_pin};
      run_history <= {run_history[1:0], run_pin};
    end

  // Phase step of the period
  always_comb begin
    phase_now = tdc_phase(q_sample, wf_sample, wb_sample);
    fine_now = fine_phase(q_sample);

    step_full = 10'(phase_now) - 10'(phase_last);
    if (step_full >= 144) step_full -= 10'sd288;
    else if (step_full < -144) step_full += 10'sd288;

    step_fine = 10'(fine_now) - 10'(fine_last);
    if (step_fine >= 9) step_fine -= 10'sd18;
    else if (step_fine < -9) step_fine += 10'sd18;

    // A sample taken just as the IRO wraps can pair a new fine phase with a Johnson count that
    // is one turn old, which reads exactly 18 LSB off. When the previous code and the fine-only
    // step are both small, such a jump is taken to be that race and the fine-only step is used.
    // The stored phase is corrected too, so the next code starts from the right place. A real
    // jump taken for the race then loses 18 LSB once, and a run of them is repaid at once
    // because the second one no longer looks like the race.
    glitch = valid_last
             && (code_last <= GLITCH_LIMIT) && (code_last >= -GLITCH_LIMIT)
             && (step_fine <= GLITCH_LIMIT) && (step_fine >= -GLITCH_LIMIT)
             && ((step_full - step_fine == 10'sd18) || (step_full - step_fine == -10'sd18));

    step_kept = glitch ? step_fine : step_full;
    phase_kept = glitch ? 9'((10'(phase_last) + step_fine + 10'sd288) % 10'sd288) : phase_now;

    // The registered sample closes the period that began two edges ago, so the order is the one
    // iro_ctrl latched at that edge, and the run pin must have been high for both samples.
    valid = run_history[1] && run_history[2];
    code = order_history[2] ? 9'(step_kept) : 9'(-step_kept);
  end

  // Reference for the next period
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_last <= '0;
      fine_last <= '0;
      code_last <= '0;
      valid_last <= 1'b0;
    end else begin
      phase_last <= phase_kept;
      fine_last <= fine_now;
      code_last <= 9'(step_kept);
      valid_last <= valid;
    end

endmodule
