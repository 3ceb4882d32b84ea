// offset_cal_cosim: rtl/offset_cal.sv inside the offset bench, under ngspice's d_cosim (Icarus).
`timescale 1ns / 1ps
`default_nettype none

module offset_cal_cosim #(
  parameter logic [3:0] SETTLE = 4'd4     // regs' default 6 less the deser4 and gearbox latency
) (
  input  wire        cks,        // even slicers' clock (ck0)
  input  wire        rstb,       // bench reset, active low
  input  wire        go,         // bench: begin the calibration
  input  wire        hold,       // bench: stop ck125 and release cal
  input  wire        da,         // even data slicer decision
  input  wire        db,         // odd data slicer decision
  input  wire        ea,         // even error slicer decision
  input  wire        eb,         // odd error slicer decision
  output wire        cal,
  output wire        done,
  output wire        trimmed,    // the trim search has ended
  output wire        rail_flag,
  output wire [5:0]  trim_a,     // offset_cal's trim_e
  output wire [5:0]  trim_b,     // offset_cal's trim_o
  output wire [6:0]  zero_a,     // offset_cal's zero_e
  output wire [6:0]  zero_b      // offset_cal's zero_o
);

  logic [2:0]  n = 3'd0;         // decision pairs of the word being assembled
  logic [15:0] dsh = 16'd0;
  logic [15:0] esh = 16'd0;
  logic [15:0] data16 = 16'd0;
  logic [15:0] err16 = 16'd0;
  logic        db_q = 1'b0;
  logic        eb_q = 1'b0;
  logic        ck125 = 1'b0;
  logic [1:0]  go_q = 2'd0;
  logic        busy;
  logic        cal_q;

  // WORDS FROM THE SLICERS
  // Each decision is taken half a period after its slicer decides, where deser4 shifts: the even
  // slicers' at the falling edge of ck0, the odd slicers' (ck180) at its rising edge. Eight pairs
  // make a word, and ck125 rises 4 ns after the word changes.
  always @(posedge cks) begin
    db_q <= db;
    eb_q <= eb;
  end

  always @(negedge cks) begin
    dsh <= {db_q, da, dsh[15:2]};
    esh <= {eb_q, ea, esh[15:2]};
    n   <= n + 3'd1;
    if (n == 3'd7) begin
      data16 <= {db_q, da, dsh[15:2]};
      err16  <= {eb_q, ea, esh[15:2]};
    end
    if (!hold)
      ck125 <= (n == 3'd3) ? 1'b1 : (n == 3'd7) ? 1'b0 : ck125;
  end

  always @(posedge ck125) go_q <= {go_q[0], go};

  // The bench skips the zero-code search. Its first step leaves the zero codes at 64 for six words,
  // so the bench holds offset_cal there and takes cal away itself. Only that search tries bit 6.
  assign cal = cal_q & ~hold;
  assign trimmed = busy && (u_cal.bitn == 3'd6);

  offset_cal u_cal (
    .ck(ck125), .rstb(rstb), .start(go_q[0] & ~go_q[1]), .data16(data16), .err16(err16),
    .settle_words(SETTLE), .cal(cal_q), .trim_e(trim_a), .trim_o(trim_b), .zero_e(zero_a),
    .zero_o(zero_b), .done(done), .busy(busy), .rail_flag(rail_flag)
  );

endmodule

`default_nettype wire
