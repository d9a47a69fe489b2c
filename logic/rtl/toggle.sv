// toggle: one flop that changes on every rising edge of its clock, the source side of event_sync
// for an event that is itself an edge (REF, FB, and the PFD side's long-pulse flags).
module toggle (
  input  logic clk,    // the event: each rising edge is one event
  input  logic rst_n,
  output logic q
);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= ~q;
endmodule
