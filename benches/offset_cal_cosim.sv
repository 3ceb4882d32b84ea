// offset_cal_cosim: the offset bench's thin wrapper around rtl/offset_cal.sv, run by ngspice's d_cosim
// under Icarus (benches/offset.sp). It does no search of its own: it stands in for deser4, clkdiv4 and
// gearbox_2to1, and passes the codes out.
//   - cks is the slicers' 1 GHz clock. At each falling edge (half a period after the slicers decided,
//     where deser4 shifts, design review R1) it takes one decision of each data slicer: da (slicer a,
//     the even one) into an even bit, db (slicer b, the odd one) into the next odd bit. Eight falling
//     edges make a 16-bit word, bit 0 earliest: data16 changes at the 8th, and ck125 (cks / 8, a
//     register) rises 4 ns later, mid-word, where offset_cal takes it.
//   - err16 is held at 0: the bench has no error slicers. offset_cal's zero-code search runs on it
//     (and ends at 127, rail_flag set); its codes are not used, and its time is part of the run, as
//     cal stays 1 until done.
//   - start: one ck125 cycle, two ck125 edges after go rises (go, a bench source, is resynchronised).
//   - settle_words: the parameter SETTLE, 4: the register's default 6 less the deser4 and gearbox
//     latency that the bench does not have (see the deck).
// Ports: inputs first, then outputs, in the order of the deck's d_cosim instance; vectors MSB first.
`timescale 1ns / 1ps
`default_nettype none

module offset_cal_cosim #(
  parameter logic [3:0] SETTLE = 4'd4
) (
  input  wire        cks,       // slicer clock
  input  wire        rstb,      // bench reset, active low
  input  wire        go,        // bench: begin the calibration
  input  wire        da,        // data slicer a (even) decision
  input  wire        db,        // data slicer b (odd) decision
  output wire        cal,
  output wire        done,
  output wire        rail_flag,
  output wire [5:0]  trim_a,    // offset_cal's trim_e
  output wire [5:0]  trim_b     // offset_cal's trim_o
);

  logic [2:0]  n = 3'd0;        // decisions of the word being assembled
  logic [15:0] sh = 16'd0;
  logic [15:0] data16 = 16'd0;
  logic        ck125 = 1'b0;
  logic [1:0]  go_q = 2'd0;
  logic        busy;
  logic [6:0]  zero_e, zero_o;

  always @(negedge cks) begin
    sh <= {db, da, sh[15:2]};                     // the newest pair enters at the top
    n  <= n + 3'd1;
    if (n == 3'd7) data16 <= {db, da, sh[15:2]};
    ck125 <= (n == 3'd3) ? 1'b1 : (n == 3'd7) ? 1'b0 : ck125;
  end

  always @(posedge ck125) go_q <= {go_q[0], go};

  offset_cal u_cal (
    .ck(ck125), .rstb(rstb), .start(go_q[0] & ~go_q[1]), .data16(data16), .err16(16'd0),
    .settle_words(SETTLE), .cal(cal), .trim_e(trim_a), .trim_o(trim_b), .zero_e(zero_e),
    .zero_o(zero_o), .done(done), .busy(busy), .rail_flag(rail_flag)
  );

endmodule

`default_nettype wire
