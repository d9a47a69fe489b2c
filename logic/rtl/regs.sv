// regs: the register block, in the bus clock's domain.
//   address 0, write: n[2:0], the ratio code (N = 2 * (8 + n)). Only n = 0, 1, 2 (N = 16, 18, 20)
//     are accepted (the output's range). A write of anything else (n > 2, or any bit 7:3 set), or a write while the
//     previous change has not yet been applied, is refused: ratio_error is set and nothing changes.
//     An accepted write holds n_pend and toggles req_tog (event to the REF domain, which applies n in
//     Reset, with the divider held, and toggles ack_tog back); applied, it also clears cal_error and
//     the retry count, and restarts the sequence from a wait after failed calibrations.
//   address 0, read: {why[2:0], cal_why[1:0], n_pend[2:0]}: why, the reason of the last exit to Reset
//     (0 none since rst_n, 1 a ratio write, 2 loss of lock, 3 FB lost, 4 timeout, 5 ring clock dead,
//     6 reference lost while FB was held, 7 a failed calibration); cal_why, the last failed
//     calibration's cause (0 none, 1 dead ring, 2 no band holds the target, 3 fc at the clamped pump
//     code outside 2 MHz +- 30 %), nonzero exactly while cal_error is set.
//   address 1, read: {band[2:0], ratio_error, timeout, fb_lost, ref_lost, locked}; write 1 to a bit
//     of 4:1 to clear that sticky bit (a level still high sets it again).
// Status levels from the other domains arrive through sync2; band, why and cal_why are read as
// synchronised bits (each changes at most once in several REF periods, so a read is at worst one
// change late, or mixed only in the one bus cycle that samples a change).
module regs import ctrl_pkg::*; (
  input  logic       bus_clk,
  input  logic       rst_n,         // this domain's reset (reset_sync)
  input  logic       we,
  input  logic       addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  input  logic       ack_tog_a,     // REF domain: the last accepted n was applied
  input  logic       locked_a,
  input  logic       ref_lost_a,
  input  logic       fb_lost_a,
  input  logic       timeout_a,
  input  logic [2:0] band_a,
  input  logic [2:0] why_a,         // REF domain: the last exit to Reset's reason
  input  logic [1:0] cal_why_a,     // REF domain: the last failed calibration's cause
  output logic [2:0] n_pend,        // read by the REF domain on req_tog's event only
  output logic       req_tog,
  output logic       ratio_error
);
  logic ack, locked_s, ref_lost_s, fb_lost_s, timeout_s;
  logic [2:0] band_s, why_s;
  logic [1:0] cal_s;
  sync2 u_ack (.clk(bus_clk), .rst_n(rst_n), .d(ack_tog_a),  .q(ack));
  sync2 u_lk  (.clk(bus_clk), .rst_n(rst_n), .d(locked_a),   .q(locked_s));
  sync2 u_rl  (.clk(bus_clk), .rst_n(rst_n), .d(ref_lost_a), .q(ref_lost_s));
  sync2 u_fl  (.clk(bus_clk), .rst_n(rst_n), .d(fb_lost_a),  .q(fb_lost_s));
  sync2 u_to  (.clk(bus_clk), .rst_n(rst_n), .d(timeout_a),  .q(timeout_s));
  sync2 u_b0  (.clk(bus_clk), .rst_n(rst_n), .d(band_a[0]),  .q(band_s[0]));
  sync2 u_b1  (.clk(bus_clk), .rst_n(rst_n), .d(band_a[1]),  .q(band_s[1]));
  sync2 u_b2  (.clk(bus_clk), .rst_n(rst_n), .d(band_a[2]),  .q(band_s[2]));
  sync2 u_w0  (.clk(bus_clk), .rst_n(rst_n), .d(why_a[0]),   .q(why_s[0]));
  sync2 u_w1  (.clk(bus_clk), .rst_n(rst_n), .d(why_a[1]),   .q(why_s[1]));
  sync2 u_w2  (.clk(bus_clk), .rst_n(rst_n), .d(why_a[2]),   .q(why_s[2]));
  sync2 u_c0  (.clk(bus_clk), .rst_n(rst_n), .d(cal_why_a[0]), .q(cal_s[0]));
  sync2 u_c1  (.clk(bus_clk), .rst_n(rst_n), .d(cal_why_a[1]), .q(cal_s[1]));

  logic busy, st_ref_lost, st_fb_lost, st_timeout, bad;
  assign busy = req_tog ^ ack;
  assign bad  = (wdata[7:3] != 5'd0) || (wdata[2:0] > 3'd2) || busy;
  always_ff @(posedge bus_clk or negedge rst_n)
    if (!rst_n) begin
      n_pend <= 3'(RESET_N); req_tog <= 1'b0; ratio_error <= 1'b0;
      st_ref_lost <= 1'b0; st_fb_lost <= 1'b0; st_timeout <= 1'b0;
    end else begin
      if (we && addr) begin
        if (wdata[1]) st_ref_lost <= 1'b0;
        if (wdata[2]) st_fb_lost  <= 1'b0;
        if (wdata[3]) st_timeout  <= 1'b0;
        if (wdata[4]) ratio_error <= 1'b0;
      end
      if (ref_lost_s) st_ref_lost <= 1'b1;
      if (fb_lost_s)  st_fb_lost  <= 1'b1;
      if (timeout_s)  st_timeout  <= 1'b1;
      if (we && !addr) begin
        if (bad) ratio_error <= 1'b1;
        else begin
          n_pend  <= wdata[2:0];
          req_tog <= ~req_tog;
        end
      end
    end
  assign rdata = addr ? {band_s, ratio_error, st_timeout, st_fb_lost, st_ref_lost, locked_s}
                      : {why_s, cal_s, n_pend};
endmodule
