// pi_decode: phase-interpolator code -> isgn, qsgn, w15..w0, with the applied code slewed.
//
// Decode (block interfaces, "pi"): code c = 16*quadrant + k; Q lags I by 90 degrees, a higher code is
// a later phase. nI units of 16 steer to the I pair (wj = 1 for j < nI, a thermometer from w0):
//   quadrant 0: isgn 0, qsgn 0, nI = 16 - k     quadrant 2: isgn 1, qsgn 1, nI = 16 - k
//   quadrant 1: isgn 1, qsgn 0, nI = k          quadrant 3: isgn 0, qsgn 1, nI = k
// One unit moves per code step, 63 -> 0 included, and a sign flips only at a code where its pair's
// weight is zero (nI = 0 at codes 16 and 48, nQ = 0 at codes 0 and 32).
//
// Slew (second review, case 2): the target is the override code when ovr_en = 1, else the CDR's code.
// The applied code moves at most one step per ck125 cycle towards the target, the shorter way round
// (a 32-step tie goes up), also when ovr_en changes. A jump of 32 codes would flip isgn mid-cycle and
// leave a runt clock pulse that upsets clkdiv4, ck250 and ck125.
//
// All outputs are registers (no decode glitches reach the interpolator's switches); they take the
// new code at the ck125 edge after the target was presented.
`default_nettype none

module pi_decode (
  input  wire         ck,         // ck125
  input  wire         rstb,       // asynchronous, active low; applied code 0
  input  wire  [5:0]  cdr_code,   // target from cdr_mm
  input  wire         ovr_en,     // register override of the code
  input  wire  [5:0]  ovr_code,
  output logic [5:0]  code,       // applied code
  output logic        settled,    // applied code equals the target it was stepped towards
  output logic        isgn,
  output logic        qsgn,
  output logic [15:0] w           // w[j] = 1: unit j on the I pair
);

  function automatic logic [17:0] decode(input logic [5:0] c);   // {isgn, qsgn, w}
    logic [4:0] n_i;
    logic [15:0] t;
    n_i = c[4] ? {1'b0, c[3:0]} : 5'd16 - {1'b0, c[3:0]};        // quadrants 1, 3: k; 0, 2: 16 - k
    for (int j = 0; j < 16; j++) t[j] = (5'(j) < n_i);
    return {c[5] ^ c[4], c[5], t};
  endfunction

  // The three codes that can follow (held, one up, one down) and their decodes are made from the
  // code register alone, beside the comparison with the target, which only selects among them: the
  // decode is not behind the comparison (8 ns ck125 at the flow's slow Liberty corner).
  logic [5:0]  target, steps_up, code_up, code_dn, code_next;
  logic        go_up, go_dn;
  logic [17:0] dec_hold, dec_up, dec_dn;

  always_comb begin
    target   = ovr_en ? ovr_code : cdr_code;
    steps_up = target - code;                        // steps up, modulo 64
    go_up    = (steps_up != 6'd0) && (steps_up <= 6'd32);   // up, ties (32) included
    go_dn    = (steps_up > 6'd32);
    code_up  = code + 6'd1;
    code_dn  = code - 6'd1;
    dec_hold = decode(code);
    dec_up   = decode(code_up);
    dec_dn   = decode(code_dn);
    code_next = go_up ? code_up : go_dn ? code_dn : code;
  end

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      code              <= 6'd0;
      settled           <= 1'b0;
      {isgn, qsgn, w}   <= decode(6'd0);
    end else begin
      code              <= code_next;
      settled           <= go_up ? (code_up == target) : go_dn ? (code_dn == target) : 1'b1;
      {isgn, qsgn, w}   <= go_up ? dec_up : go_dn ? dec_dn : dec_hold;
    end

endmodule

`default_nettype wire
