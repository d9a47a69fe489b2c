// event_sync: toggle + synchroniser, the crossing scheme for events. The source domain toggles `tog`
// once per event; this gives a one-cycle pulse in clk's domain per toggle. Events must be at least
// two destination clock periods apart (every user in ctrl keeps them so, see ctrl.sv).
module event_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic tog,    // toggles once per event in its own domain
  output logic ev,     // one clk period high per toggle
  output logic s       // tog through the synchroniser (ev is s XOR its last sample)
);
  logic last;
  sync2 u_sync (.clk(clk), .rst_n(rst_n), .d(tog), .q(s));
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) last <= 1'b0;
    else        last <= s;
  assign ev = s ^ last;
endmodule
