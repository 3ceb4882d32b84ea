// offset_cal_cosim: rtl/offset_cal.sv inside the offset bench, under ngspice's d_cosim (Icarus).
`timescale 1ns / 1ps
`default_nettype none

module offset_cal_cosim #(
  parameter logic [3:0] SETTLE = 4'd4     // regs' default 6 less the deser4 and gearbox latency
) (
  input  wire        cks,        // slicer clock
  input  wire        rstb,       // bench reset, active low
  input  wire        go,         // bench: begin the calibration
  input  wire        da,         // data slicer a (even) decision
  input  wire        db,         // data slicer b (odd) decision
  output wire        cal,
  output wire        done,
  output wire        rail_flag,
  output wire        zero_search, // the zero codes have left 64: the trims are final
  output wire [5:0]  trim_a,     // offset_cal's trim_e
  output wire [5:0]  trim_b      // offset_cal's trim_o
);

  logic [2:0]  n = 3'd0;         // decisions of the word being assembled
  logic [15:0] sh = 16'd0;
  logic [15:0] data16 = 16'd0;
  logic        ck125 = 1'b0;
  logic [1:0]  go_q = 2'd0;
  logic        busy;
  logic [6:0]  zero_e, zero_o;

  // WORDS FROM THE SLICERS
  // Decisions are taken at the falling edge, half a period after the slicers decide, where deser4
  // shifts. Eight edges make a word, and ck125 rises 4 ns after the word changes.
  always @(negedge cks) begin
    sh <= {db, da, sh[15:2]};
    n  <= n + 3'd1;
    if (n == 3'd7) data16 <= {db, da, sh[15:2]};
    ck125 <= (n == 3'd3) ? 1'b1 : (n == 3'd7) ? 1'b0 : ck125;
  end

  always @(posedge ck125) go_q <= {go_q[0], go};

  // err16 is held at 0 because the bench has no error slicers. The zero-code search still runs on it
  // and leaves zero_e at 96 after its first step.
  offset_cal u_cal (
    .ck(ck125), .rstb(rstb), .start(go_q[0] & ~go_q[1]), .data16(data16), .err16(16'd0),
    .settle_words(SETTLE), .cal(cal), .trim_e(trim_a), .trim_o(trim_b), .zero_e(zero_e),
    .zero_o(zero_o), .done(done), .busy(busy), .rail_flag(rail_flag)
  );

  assign zero_search = (zero_e != 7'd64);

endmodule

`default_nettype wire
