// sync2: two-flop synchroniser for a level crossing into clk's domain (the crossing scheme for every
// level in ctrl). Async clear to 0 from the destination domain's reset.
module sync2 (
  input  logic clk,
  input  logic rst_n,
  input  logic d,      // level from another domain
  output logic q       // d, two clk edges later
);
  logic meta;          // first stage: may go metastable, read only by the second stage
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
