// mm_pd_sum: the word's vote sum of mm_pd (rtl/mm_pd.sv) from mm_pd_pairs' 16 pair votes, in a
// balanced tree of four adder levels (3 to 7 bits, signed); its sign is the vote. Combinational.
`default_nettype none

module mm_pd_sum (
  input  wire         [47:0] pairs,   // from mm_pd_pairs
  output logic signed [6:0]  sum      // ups - downs, -32 .. 32
);

  logic signed [2:0] s1 [16];         // -2 .. 2 a pair
  logic signed [3:0] s2 [8];          // -4 .. 4
  logic signed [4:0] s3 [4];          // -8 .. 8
  logic signed [5:0] s4 [2];          // -16 .. 16
  logic signed [6:0] s5;              // -32 .. 32: ups - downs

  always_comb begin
    for (int n = 0; n < 16; n++) s1[n] = pairs[3*n +: 3];
    for (int i = 0; i < 8; i++)  s2[i] = 4'(s1[2*i]) + 4'(s1[2*i+1]);
    for (int i = 0; i < 4; i++)  s3[i] = 5'(s2[2*i]) + 5'(s2[2*i+1]);
    for (int i = 0; i < 2; i++)  s4[i] = 6'(s3[2*i]) + 6'(s3[2*i+1]);
    s5 = 7'(s4[0]) + 7'(s4[1]);
    sum = s5;
  end

endmodule

`default_nettype wire
