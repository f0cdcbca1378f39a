// ngspice d_cosim wrapper. The XSPICE instance has one input list of 39 nodes and one output
// list of 60, in the order below. ivlng carries at most 32 bits a port, so each list is split
// over two ports, which it concatenates in declaration order, and node k of a port maps to its
// bit k because the ranges run upwards.
//
// Compile (from the repository root, one -P per preset to override):
//   iverilog -g2012 -s comiro_cosim -o comiro.vvp -P comiro_cosim.DAC=512 \
//     rtl/comiro_pkg.sv rtl/tdc_decode.sv rtl/comiro_ctrl.sv rtl/comiro_cosim.sv
//
// inputs   0 clk (reference), 1 rst_n, 2..10 q0..q8, 11..18 wf0..wf7, 19..26 wb0..wb7,
//          27..38 c0..c11
// outputs  0..30 u0..u30, 31..35 d0..d4, 36..40 b0..b4, 41..44 i0..i3, 45..49 n0..n4,
//          50 pfd_en, 51 force, 52 order, 53 fwd, 54 iro_run, 55 ring_en, 56 cnt_rst,
//          57 fc_gate, 58 fc_clear, 59 pd

`timescale 1ps / 1ps

module comiro_cosim #(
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
  parameter int INT_EN_CYCLE = 4,
  parameter bit TRACE = 1'b0
) (
  input  wire [0:31] in_0_31,
  input  wire [0:6]  in_32_38,
  output wire [0:31] out_0_31,
  output wire [0:27] out_32_59
);

  wire [0:38] in_bus = {in_0_31, in_32_38};
  wire [0:59] out_bus;

  assign {out_0_31, out_32_59} = out_bus;

  wire [8:0] q;
  wire [7:0] wf, wb;
  wire [11:0] c;
  wire [30:0] u;
  wire [4:0] d, band, n;
  wire [3:0] icp;
  wire pfd_en, pump_force, order, fwd, iro_run, ring_en, cnt_rst, fc_gate, fc_clear, pd;

  // Inputs: clk rst_n q0..q8 wf0..wf7 wb0..wb7 c0..c11
  genvar k;
  generate
    for (k = 0; k < 9; k++) begin : q_bits
      assign q[k] = in_bus[2 + k];
    end
    for (k = 0; k < 8; k++) begin : wrap_bits
      assign wf[k] = in_bus[11 + k];
      assign wb[k] = in_bus[19 + k];
    end
    for (k = 0; k < 12; k++) begin : count_bits
      assign c[k] = in_bus[27 + k];
    end

    // Outputs: u0..u30 d0..d4 b0..b4 i0..i3 n0..n4, then the ten single controls
    for (k = 0; k < 31; k++) begin : u_bits
      assign out_bus[k] = u[k];
    end
    for (k = 0; k < 5; k++) begin : five_bits
      assign out_bus[31 + k] = d[k];
      assign out_bus[36 + k] = band[k];
      assign out_bus[45 + k] = n[k];
    end
    for (k = 0; k < 4; k++) begin : icp_bits
      assign out_bus[41 + k] = icp[k];
    end
  endgenerate

  assign out_bus[50:59] = {pfd_en, pump_force, order, fwd, iro_run,
                           ring_en, cnt_rst, fc_gate, fc_clear, pd};

  comiro_ctrl #(
    .BAND(BAND),
    .DAC(DAC),
    .ICP(ICP),
    .N(N),
    .KI_SHIFT_A(KI_SHIFT_A),
    .KI_SHIFT_B(KI_SHIFT_B),
    .CHOP(CHOP),
    .CHOP_HOLD(CHOP_HOLD),
    .RING_EN_CYCLE(RING_EN_CYCLE),
    .CNT_REL_CYCLE(CNT_REL_CYCLE),
    .PFD_EN_CYCLE(PFD_EN_CYCLE),
    .INT_EN_CYCLE(INT_EN_CYCLE)
  ) ctrl (
    .clk(in_bus[0]),
    .rst_n(in_bus[1]),
    .q(q),
    .wf(wf),
    .wb(wb),
    .c(c),
    .u(u),
    .d(d),
    .band(band),
    .icp(icp),
    .n(n),
    .pfd_en(pfd_en),
    .pump_force(pump_force),
    .order(order),
    .fwd(fwd),
    .iro_run(iro_run),
    .ring_en(ring_en),
    .cnt_rst(cnt_rst),
    .fc_gate(fc_gate),
    .fc_clear(fc_clear),
    .pd(pd)
  );

  // Per-cycle trace of code and DAC for the lock plot; this wrapper is never synthesised.
  if (TRACE) begin : trace
    integer file;
    initial begin
      file = $fopen("logic_trace.csv", "w");
      $fdisplay(file, "time_ps,cycle,code,valid,dac");
    end
    always @(posedge in_bus[0])
      $fdisplay(file, "%0t,%0d,%0d,%0d,%0d", $time, ctrl.cycle, ctrl.code, ctrl.code_valid,
                ctrl.acc[17:8]);
  end

endmodule
