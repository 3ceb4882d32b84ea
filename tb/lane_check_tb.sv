// lane_check_tb: runs captured lane words through gearbox_2to1 and prbs7_check.
//
// Used by comet.rtlcheck.check_lane_words. Plusargs: +hex=FILE (one line a ck250 word, 4 hex digits
// {err8, data8}), +n=NUMBER of words, +order=0|1 (the checker's bit order). Word i is presented to
// the gearbox for the i-th ck250 rising edge after reset; word 0 starts a pair. `seed` goes with the
// first 16-bit word; `en` is high for every complete pair and low after the last one (an odd last
// word is dropped). Prints one line:
//   LANE_CHECK bits=B errors=E locked=L lock_lost=X pairs=P
`timescale 1ns / 1ps
`default_nettype none

module lane_check_tb;

  localparam int MAXW = 1 << 20;
  localparam real TCK = 4.0;              // ck250 period, ns

  logic [15:0] mem [0:MAXW-1];
  string       hexfile;
  int          nwords, order, i;

  logic        ck250 = 1'b0, rstb = 1'b0;
  logic [7:0]  data8 = '0, err8 = '0;
  logic        en16 = 1'b0, seed16 = 1'b0;   // aligned with data16: change where ck125 falls
  wire         ck125;
  wire  [15:0] data16, err16;
  wire         locked, lock_lost, hunting;
  wire  [31:0] bits, errors;

  gearbox_2to1 u_gb (
    .ck250(ck250), .rstb(rstb), .data8(data8), .err8(err8),
    .ck125(ck125), .data16(data16), .err16(err16)
  );

  prbs7_check u_chk (
    .ck(ck125), .rstb(rstb), .din(data16), .en(en16), .order(order[0]), .seed(seed16),
    .locked(locked), .lock_lost(lock_lost), .hunting(hunting), .bits(bits), .errors(errors)
  );

  always #(TCK / 2) ck250 = ~ck250;

  initial begin
    if (!$value$plusargs("hex=%s", hexfile)) $fatal(1, "LANE_CHECK_ERROR no +hex=");
    if (!$value$plusargs("n=%d", nwords))    $fatal(1, "LANE_CHECK_ERROR no +n=");
    if (!$value$plusargs("order=%d", order)) order = 0;
    if (nwords < 2 || nwords > MAXW)         $fatal(1, "LANE_CHECK_ERROR n=%0d out of range", nwords);
    for (int k = 0; k < nwords; k++) mem[k] = 16'hxxxx;
    $readmemh(hexfile, mem, 0, nwords - 1);
    for (int k = 0; k < nwords; k++)
      if ($isunknown(mem[k])) $fatal(1, "LANE_CHECK_ERROR word %0d missing or unreadable", k);

    repeat (4) @(negedge ck250);
    rstb = 1'b1;                          // released mid-period: the next rising edge is edge 0
    for (i = 0; i < nwords + 8; i++) begin
      if (i < nwords) {err8, data8} = mem[i];
      else            {err8, data8} = 16'h0000;
      @(posedge ck250);                   // edge i captures word i
      #0.1;
      if (i % 2 == 1) begin               // the gearbox put out pair (i-1, i) at this edge
        en16   = (i < nwords);
        seed16 = (i == 1);
      end
      @(negedge ck250);
    end
    repeat (8) @(posedge ck250);
    $display("LANE_CHECK bits=%0d errors=%0d locked=%0d lock_lost=%0d pairs=%0d",
             bits, errors, locked, lock_lost, nwords / 2);
    $finish;
  end

endmodule

`default_nettype wire
