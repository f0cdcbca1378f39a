// Loop controller on the reference clock. After reset it starts the ring, divider and IRO on
// fixed cycles, enables the PFD and then integrates the TDC code into an 18-bit accumulator
// whose top ten bits drive the DAC, with Ki set by two shifts. With chop on, the IRO order is
// swapped every CHOP_HOLD cycles and the decoder negates the codes of order-0 periods. The
// presets stand in for the sequencer, band search and calibration, which come later.

`timescale 1ps / 1ps

module comiro_ctrl #(
  parameter int BAND = 16,
  parameter int DAC = 512,
  parameter int ICP = 4,
  parameter int N = 24,
  parameter int KI_SHIFT_A = 4,
  parameter int KI_SHIFT_B = 15,
  parameter bit CHOP = 1'b1,
  parameter int CHOP_HOLD = 16,
  parameter int RING_EN_CYCLE = 0,
  parameter int CNT_REL_CYCLE = 1,
  parameter int PFD_EN_CYCLE = 2,
  parameter int INT_EN_CYCLE = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [8:0]  q,
  input  logic [7:0]  wf,
  input  logic [7:0]  wb,
  input  logic [11:0] c,
  output logic [30:0] u,
  output logic [4:0]  d,
  output logic [4:0]  band,
  output logic [3:0]  icp,
  output logic [4:0]  n,
  output logic        pfd_en,
  output logic        pump_force,  // the pump's force pin (force is a keyword)
  output logic        order,
  output logic        fwd,
  output logic        iro_run,
  output logic        ring_en,
  output logic        cnt_rst,
  output logic        fc_gate,
  output logic        fc_clear,
  output logic        pd
);

  // Cycle 0 is the first edge after the synchroniser lets go, the third after rst_n rises. The
  // count stops at 255, and a start cycle of 255 or more never comes.
  localparam int NEVER = 255;

  // The fraction starts at one half, so the first small codes of either sign leave the DAC alone
  localparam logic [17:0] ACC_PRESET = {10'(DAC), 8'h80};

  logic reset_meta, reset_n;
  logic [7:0] cycle;
  logic pfd_armed;
  logic order_next;
  logic [7:0] chop_count;
  logic [17:0] acc;
  logic [17:0] acc_next;
  logic signed [8:0] code;
  logic code_valid;
  logic integrating;
  logic signed [19:0] increment;
  logic signed [19:0] acc_sum;

  // Reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else {reset_n, reset_meta} <= {reset_meta, 1'b1};

  function automatic logic reached(input logic [7:0] now, input int start);
    reached = (start < NEVER) && (int'(now) >= start);
  endfunction

  // Start-up timing
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle <= '0;
      ring_en <= 1'b0;
      iro_run <= 1'b0;
      cnt_rst <= 1'b1;
      pfd_armed <= 1'b0;
    end else begin
      if (cycle != 8'(NEVER)) cycle <= cycle + 8'd1;
      ring_en <= reached(cycle, RING_EN_CYCLE);
      iro_run <= reached(cycle, RING_EN_CYCLE);
      cnt_rst <= !reached(cycle, CNT_REL_CYCLE);
      pfd_armed <= reached(cycle, PFD_EN_CYCLE);
    end

  // Chop order
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      order_next <= 1'b1;
      chop_count <= '0;
    end else if (CHOP) begin
      if (int'(chop_count) >= CHOP_HOLD - 1) begin
        chop_count <= '0;
        order_next <= !order_next;
      end else begin
        chop_count <= chop_count + 8'd1;
      end
    end

  // The PFD enable and the IRO order change on the falling edge, half a period away from the
  // reference edges at which the PFD and iro_ctrl act.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      pfd_en <= 1'b0;
      order <= 1'b1;
    end else begin
      pfd_en <= pfd_armed;
      order <= order_next;
    end

  tdc_decode decoder (
    .clk(clk),
    .rst_n(reset_n),
    .order_pin(order),
    .run_pin(iro_run),
    .q(q),
    .wf(wf),
    .wb(wb),
    .code(code),
    .valid(code_valid)
  );

  // A shift s adds 2^-s DAC codes per TDC code, and a shift above 8 turns its term off
  function automatic logic signed [19:0] shifted(input logic signed [8:0] value, input int shift);
    if (shift < 0 || shift > 8) shifted = '0;
    else shifted = 20'(value) <<< (8 - shift);
  endfunction

  // Integral path
  always_comb begin
    integrating = code_valid && reached(cycle, INT_EN_CYCLE);
    increment = shifted(code, KI_SHIFT_A) + shifted(code, KI_SHIFT_B);
    acc_sum = $signed({2'b00, acc}) + (integrating ? increment : 20'sd0);
    if (acc_sum < 0) acc_next = '0;
    else if (acc_sum > 20'sd262143) acc_next = '1;
    else acc_next = acc_sum[17:0];
  end

  // DAC code, thermometer MSBs and binary LSBs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      acc <= ACC_PRESET;
      for (int i = 0; i < 31; i++) u[i] <= (i < int'(ACC_PRESET[17:13]));
      d <= ACC_PRESET[12:8];
    end else begin
      acc <= acc_next;
      for (int i = 0; i < 31; i++) u[i] <= (i < int'(acc_next[17:13]));
      d <= acc_next[12:8];
    end

  // Held settings
  assign band = 5'(BAND);
  assign icp = 4'(ICP);
  assign n = 5'(N);
  assign pump_force = 1'b0;
  assign fwd = 1'b0;
  assign fc_gate = 1'b0;
  assign fc_clear = 1'b1;
  assign pd = 1'b0;

endmodule
