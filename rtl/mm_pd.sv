// mm_pd: sign-sign baud-rate Mueller-Muller phase detector, voted over one 16-bit word.
//
// Data d[n] in {-1, +1} (bit 1 = +1), error e[n] = sign(y[n] - dLev) from the error slicer, which
// sits at +dLev, so e[n] means something only where d[n] = 1. The full sign-sign MM estimate of a
// pair (n-1, n) is
//     z[n] = e[n] d[n-1] - e[n-1] d[n],   E{z} ~ h(+1) - h(-1)
// (h(k): the pulse response k UI after the sampling instant). Sampling early, before the pulse's
// peak, makes h(+1) larger than h(-1): z > 0, and the code must go up (a higher interpolator code
// samples later). The unbiased vote balances where h(+1) = h(-1); cdr_mm's bias sets where the
// loop settles.
// With error samples only on data-one bits, each term counts only where its e is valid:
//     term A = +e[n]   d[n-1]   where d[n]   = 1: up if err[n]   == data[n-1]
//     term B = -e[n-1] d[n]     where d[n-1] = 1: up if err[n-1] != data[n]
// Pair n = 0 takes the previous word's bit 15 (d_prev, e_prev). The vote is the sign of
// (ups - downs) over the 16 pairs: 01 code up (sample later), 11 code down, 00 none (a tie, or no
// data-one bit).
//
// Combinational, in two parts that cdr_mm puts on either side of its input register: mm_pd_pairs (each
// pair's net vote s[n] = term A + term B, in -2..+2, a few gates from the words) and mm_pd_sum (the
// 16 pair votes summed in a balanced tree of four adder levels, 3 to 7 bits signed, in two halves
// that cdr_mm registers between, and the sign),
// so the vote is not 32 chained increments and its tree starts at registers (the flow's slow
// Liberty corner gives an 8 ns ck125 cycle; docs/notes/flow-cdr-loop-path.md).
// sign(sum s) = sign(ups - downs). mm_pd is the two together: a bench can run it alone on recorded
// words (design review R2, P2).
`default_nettype none

module mm_pd (
  input  wire         [15:0] data16,  // data word, bit 0 earliest
  input  wire         [15:0] err16,   // error word, same order
  input  wire                d_prev,  // previous word's data bit 15
  input  wire                e_prev,  // previous word's error bit 15
  output logic        [1:0]  vote     // 01 up (sample later), 11 down, 00 none
);

  logic [47:0] pairs;
  logic [19:0] parts;
  logic signed [6:0] sum;
  mm_pd_pairs u_pairs (.data16(data16), .err16(err16), .d_prev(d_prev), .e_prev(e_prev),
                       .pairs(pairs));
  mm_pd_sum   u_sum (.pairs(pairs), .parts(parts), .parts_q(parts), .sum(sum));

  assign vote = (sum > 0) ? 2'b01 : (sum < 0) ? 2'b11 : 2'b00;

endmodule

`default_nettype wire
