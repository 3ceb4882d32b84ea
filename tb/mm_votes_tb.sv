// mm_votes_tb: runs recorded 16-bit (data, error) words through the RTL phase detector mm_pd alone.
//
// Used by comet.rtlcheck.mm_votes (design review R2, P2: the lane's own words, and the model's at
// fixed codes, through the same detector). Plusargs: +hex=FILE (one line a word, 8 hex digits
// {err16, data16}, bit 0 earliest), +n=NUMBER of words. Word k is paired with word k-1's last bits
// (d_prev, e_prev), as cdr_mm does; word 0 with zeros. Prints one line a word, then a count line:
//   MM_VOTE k v          (v: 1 code up, -1 code down, 0 none)
//   MM_VOTES n=N
`timescale 1ns / 1ps
`default_nettype none

module mm_votes_tb;

  localparam int MAXW = 1 << 20;

  logic [31:0] mem [0:MAXW-1];
  string       hexfile;
  int          nwords;
  logic [15:0] data16 = '0, err16 = '0;
  logic        d_prev = 1'b0, e_prev = 1'b0;
  wire  [1:0]  vote;

  mm_pd u_pd (.data16(data16), .err16(err16), .d_prev(d_prev), .e_prev(e_prev), .vote(vote));

  initial begin
    if (!$value$plusargs("hex=%s", hexfile)) $fatal(1, "MM_VOTES_ERROR no +hex=");
    if (!$value$plusargs("n=%d", nwords))    $fatal(1, "MM_VOTES_ERROR no +n=");
    if (nwords < 1 || nwords > MAXW)         $fatal(1, "MM_VOTES_ERROR n=%0d out of range", nwords);
    for (int k = 0; k < nwords; k++) mem[k] = 32'hxxxxxxxx;
    $readmemh(hexfile, mem, 0, nwords - 1);
    for (int k = 0; k < nwords; k++)
      if ($isunknown(mem[k])) $fatal(1, "MM_VOTES_ERROR word %0d missing or unreadable", k);
    for (int k = 0; k < nwords; k++) begin
      {err16, data16} = mem[k];
      #1;
      case (vote)
        2'b01:   $display("MM_VOTE %0d 1", k);
        2'b11:   $display("MM_VOTE %0d -1", k);
        2'b00:   $display("MM_VOTE %0d 0", k);
        default: $fatal(1, "MM_VOTES_ERROR vote %b at word %0d", vote, k);
      endcase
      d_prev = data16[15];
      e_prev = err16[15];
      #1;
    end
    $display("MM_VOTES n=%0d", nwords);
    $finish;
  end

endmodule

`default_nettype wire
