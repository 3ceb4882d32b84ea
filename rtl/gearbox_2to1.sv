// gearbox_2to1: data and error words, 8 b at 250 MHz each -> 16 b at 125 MHz each, bit 0 earliest.
//
// The words are captured at ck250 rising edges, 8 b each with bit 0 the earliest bit (architecture,
// "Word order"). Two successive words make one 16-bit word: the earlier of the pair in bits 7:0, the
// later in bits 15:8. ck125 is ck250 divided by clkdiv2 (inside this block). A pair starts at a ck250
// edge where ck125 rises; the 16-bit words change at the ck250 edge where ck125 falls, so the ck125
// domain captures them half a ck125 period (one ck250 period, 4 ns) after they change and they hold
// for one ck250 period after that capture: 4 ns of setup and of hold across the two clocks.
// Latency: the later word of a pair reaches data16/err16 at its own capture edge; the ck125 domain
// takes it one ck250 period later.
`default_nettype none

module gearbox_2to1 (
  input  wire         ck250,   // from clkdiv4, rises where both nibbles of every deser4 are stable
  input  wire         rstb,    // asynchronous, active low (release synchronised by the top)
  input  wire  [7:0]  data8,   // e.q0, o.q0, e.q1, o.q1, ... : bit 0 earliest
  input  wire  [7:0]  err8,    // same order as data8
  output wire         ck125,   // ck250 / 2, generated clock
  output logic [15:0] data16,  // {later word, earlier word}: bit 0 earliest
  output logic [15:0] err16
);

  logic        ph;        // state of ck125 as data: 0 = ck125 rises at the next ck250 edge
  logic        loaded;    // a pair has gone out since reset
  logic [7:0]  data_lo;   // earlier word of the pair being built
  logic [7:0]  err_lo;
  logic [15:0] data16_q;  // the last pair
  logic [15:0] err16_q;

  clkdiv2 u_ckdiv (.ck(ck250), .rstb(rstb), .ckdiv(ck125));

  always_ff @(posedge ck250 or negedge rstb)
    if (!rstb) begin
      ph     <= 1'b0;
      loaded <= 1'b0;
    end else begin
      ph <= ~ph;
      if (ph) loaded <= 1'b1;
    end

  // The word registers have no reset, so that each port bit goes straight to the D of an enable flop
  // (sky130hd has none with a reset): the block interface leaves 1 ns before ck250's edge, and a
  // reset flop needs a mux in front. The outputs read 0 until the first pair, as with a reset.
  always_ff @(posedge ck250)
    if (!ph) begin                   // ck125 rises at this edge: first word of a pair
      data_lo <= data8;
      err_lo  <= err8;
    end else begin                   // ck125 falls at this edge: second word, the pair goes out
      data16_q <= {data8, data_lo};
      err16_q  <= {err8, err_lo};
    end

  assign data16 = loaded ? data16_q : '0;
  assign err16  = loaded ? err16_q : '0;

endmodule

`default_nettype wire
