// mm_pd_pairs: the pair votes of mm_pd (the sign-sign Mueller-Muller phase detector, rtl/mm_pd.sv,
// whose header gives the equations): pair n's net vote s[n] = term A + term B, in -2..+2, packed
// 3 bits a pair. Combinational; cdr_mm registers its output (its input register), mm_pd sums it.
`default_nettype none

module mm_pd_pairs (
  input  wire         [15:0] data16,  // data word, bit 0 earliest
  input  wire         [15:0] err16,   // error word, same order
  input  wire                d_prev,  // previous word's data bit 15
  input  wire                e_prev,  // previous word's error bit 15
  output logic        [47:0] pairs    // pair n (bits n-1, n of {word, prev}) in bits 3n+2:3n, signed
);

  logic [16:0] d, e;                  // bit 0: the previous word's last bit; bit i+1: word bit i
  assign d = {data16, d_prev};
  assign e = {err16, e_prev};

  // pair n (bits n-1, n): term A counts where d[n] = 1, term B where d[n-1] = 1; each is +1 (up) or -1
  // (d_n, d_p: d[n], d[n-1]; e_n, e_p: e[n], e[n-1])
  function automatic logic signed [2:0] pair_vote(input logic d_n, input logic d_p, input logic e_n,
                                                  input logic e_p);
    logic signed [2:0] a, b;
    a = !d_n ? 3'sd0 : (e_n == d_p) ? 3'sd1 : -3'sd1;   // term A:  e[n] d[n-1]
    b = !d_p ? 3'sd0 : (e_p != d_n) ? 3'sd1 : -3'sd1;   // term B: -e[n-1] d[n]
    return a + b;
  endfunction

  always_comb
    for (int n = 0; n < 16; n++) pairs[3*n +: 3] = pair_vote(d[n+1], d[n], e[n+1], e[n]);

endmodule

`default_nettype wire
