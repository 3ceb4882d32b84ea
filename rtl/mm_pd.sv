// mm_pd: sign-sign baud-rate Mueller-Muller phase detector, voted over one 16-bit word.
//
// Data d[n] in {-1, +1} (bit 1 = +1), error e[n] = sign(y[n] - dLev) from the error slicer, which
// sits at +dLev, so e[n] means something only where d[n] = 1. The full sign-sign MM estimate of a
// pair (n-1, n) is
//     z[n] = e[n] d[n-1] - e[n-1] d[n],   E{z} ~ h(+1) - h(-1)
// (h(k): the pulse response k UI after the sampling instant). Sampling early, before the pulse's
// peak, makes h(+1) larger than h(-1): z > 0, and the code must go up (a higher interpolator code
// samples later). The loop settles where h(+1) = h(-1).
// With error samples only on data-one bits, each term counts only where its e is valid:
//     term A = +e[n]   d[n-1]   where d[n]   = 1: up if err[n]   == data[n-1]
//     term B = -e[n-1] d[n]     where d[n-1] = 1: up if err[n-1] != data[n]
// Pair n = 0 takes the previous word's bit 15 (d_prev, e_prev). The vote is the sign of
// (ups - downs) over the 16 pairs: 01 code up (sample later), 11 code down, 00 none (a tie, or no
// data-one bit).
//
// Combinational: cdr_mm registers its inputs and the loop's state; a bench can run this module
// alone on recorded words (design review R2, P2).
`default_nettype none

module mm_pd (
  input  wire         [15:0] data16,  // data word, bit 0 earliest
  input  wire         [15:0] err16,   // error word, same order
  input  wire                d_prev,  // previous word's data bit 15
  input  wire                e_prev,  // previous word's error bit 15
  output logic        [1:0]  vote     // 01 up (sample later), 11 down, 00 none
);

  logic [16:0] d, e;                  // bit 0: the previous word's last bit; bit i+1: word bit i
  logic [5:0]  n_up, n_dn;            // at most 2 votes a pair: 0 to 32

  always_comb begin
    d = {data16, d_prev};
    e = {err16, e_prev};
    n_up = '0;
    n_dn = '0;
    for (int n = 1; n <= 16; n++) begin
      if (d[n]) begin                                 // term A: e[n] d[n-1]
        if (e[n] == d[n-1]) n_up = n_up + 6'd1;
        else                n_dn = n_dn + 6'd1;
      end
      if (d[n-1]) begin                               // term B: -e[n-1] d[n]
        if (e[n-1] != d[n]) n_up = n_up + 6'd1;
        else                n_dn = n_dn + 6'd1;
      end
    end
    if (n_up > n_dn)      vote = 2'b01;
    else if (n_dn > n_up) vote = 2'b11;
    else                  vote = 2'b00;
  end

endmodule

`default_nettype wire
