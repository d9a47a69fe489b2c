// clk_gate: an integrated clock gate, the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis (a latch open
// while clk is low, then an AND): gclk pulses high with clk on the edges whose cycle had en high. The
// model below is the same latch and AND for simulation.
module clk_gate (
  input  logic clk,
  input  logic en,     // from a register of clk's domain: settles within the cycle before the edge
  output logic gclk
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
  logic en_l;
  always_latch
    if (!clk) en_l = en;
  assign gclk = clk & en_l;
`endif
endmodule
