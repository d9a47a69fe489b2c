// reset_sync: asynchronous assertion, release synchronised to clk by two flops (each domain's reset).
// With clk stopped the reset stays asserted until the clock returns.
module reset_sync (
  input  logic clk,
  input  logic arst_n,   // asynchronous, active low
  output logic rst_n     // asserted at once, released two clk edges after arst_n rises
);
  logic meta;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
endmodule
