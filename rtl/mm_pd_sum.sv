// mm_pd_sum: the word's vote sum of mm_pd (rtl/mm_pd.sv) from mm_pd_pairs' 16 pair votes, in a
// balanced tree of four adder levels (3 to 7 bits, signed); its sign is the vote. Combinational, in
// two halves: the first two levels give four partial sums (parts), the last two add parts_q. cdr_mm
// registers parts into parts_q; mm_pd ties the two together.
`default_nettype none

module mm_pd_sum (
  input  wire         [47:0] pairs,    // from mm_pd_pairs
  output logic        [19:0] parts,    // four sums of four pairs, 5 bits each, signed, -8 .. 8
  input  wire         [19:0] parts_q,  // parts, registered or not
  output logic signed [6:0]  sum       // ups - downs, -32 .. 32
);

  logic signed [2:0] s1 [16];          // -2 .. 2 a pair
  logic signed [3:0] s2 [8];           // -4 .. 4
  logic signed [4:0] s3 [4];           // -8 .. 8
  logic signed [5:0] s4 [2];           // -16 .. 16

  always_comb begin
    for (int n = 0; n < 16; n++) s1[n] = pairs[3*n +: 3];
    for (int i = 0; i < 8; i++)  s2[i] = 4'(s1[2*i]) + 4'(s1[2*i+1]);
    for (int i = 0; i < 4; i++)  s3[i] = 5'(s2[2*i]) + 5'(s2[2*i+1]);
    for (int i = 0; i < 4; i++)  parts[5*i +: 5] = s3[i];
  end

  always_comb begin
    for (int i = 0; i < 2; i++)
      s4[i] = 6'($signed(parts_q[10*i +: 5])) + 6'($signed(parts_q[10*i+5 +: 5]));
    sum = 7'(s4[0]) + 7'(s4[1]);
  end

endmodule

`default_nettype wire
