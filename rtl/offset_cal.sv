// offset_cal: slicer offset calibration of comet-rx by successive approximation, on ck125.
`default_nettype none

module offset_cal (
  input  wire        ck,            // ck125
  input  wire        rstb,          // asynchronous, active low
  input  wire        start,         // pulse: begin (or restart) a calibration
  input  wire [15:0] data16,        // data word, bit 0 earliest, even bits from the even slicer
  input  wire [15:0] err16,         // error word, same order
  input  wire [3:0]  settle_words,  // words skipped after each code change
  output logic       cal,           // 1 while calibrating: ctle2 steered to its dummy path
  output logic [5:0] trim_e,        // even data slicer's trim (dac_trim6), MSB first
  output logic [5:0] trim_o,        // odd data slicer's trim
  output logic [6:0] zero_e,        // even error slicer's zero code (dac_thr7)
  output logic [6:0] zero_o,        // odd error slicer's zero code
  output logic       done,          // level: finished, until the next start
  output logic       busy,          // calibrating
  output logic       rail_flag      // a code ended at an end of its range; with done
);

  localparam logic [5:0] TRIM_MID   = 6'd32;
  localparam logic [6:0] ZERO_MID   = 7'd64;
  localparam logic [2:0] LONG_BELOW = 3'd2;   // steps at bits under this count 4 words, the rest 1
  localparam logic [5:0] HALF_LONG  = 6'd16;  // ones of 32 that mean "1" (ties count as "1")
  localparam logic [5:0] HALF_SHORT = 6'd4;   // ones of 8 that mean "1" (ties count as "1")

  // STEP LENGTH
  // A step at bit 2 or above decides on one word (8 decisions a slicer), the steps at bits 1 and 0
  // on four (32), in both searches. A majority goes the wrong way only when the slicer is within
  // about its noise of balance at the code under trial: 8 decisions 2 sigma away from balance (2.3 %
  // wrong each) give a wrong majority about once in 57,000 steps. A wrong decision at bit k
  // leaves the balance within that noise of the code under trial, and the lower bits then take the
  // code to the trial code or the one below it, whichever side the decision chose: the code ends
  // within the noise plus one step of balance. The last two steps choose among the codes next to
  // balance, where the noise decides most; they keep the 32 decisions of the full-length search.

  typedef enum logic [1:0] {IDLE, TRIM, ZERO} phase_t;

  phase_t      phase;
  logic [2:0]  bitn;       // bit under trial: 5..0 in TRIM, 6..0 in ZERO
  logic [4:0]  wait_n;     // registered words still to skip in this step
  logic [1:0]  word_n;     // words counted in this step, before this one (0 in a 1-word step)
  logic [4:0]  acc_e;      // ones counted so far (at most 24 before the 4th word)
  logic [4:0]  acc_o;
  logic [15:0] word;       // data16 or err16, one cycle late

  // The word is registered before it is counted, so the count is never behind the gearbox's 4 ns
  // half cycle. Each step therefore skips settle_words + 1 registered words: the counted words are
  // the same words after a code change as they would be without the register.
  logic [4:0]  skip;

  // ONES OF A WORD
  // balanced trees of 2-, 3- and 4-bit adders
  function automatic logic [3:0] ones8(input logic [7:0] v);
    logic [1:0] a [4];
    logic [2:0] b [2];
    for (int i = 0; i < 4; i++) a[i] = 2'(v[2*i]) + 2'(v[2*i+1]);
    for (int i = 0; i < 2; i++) b[i] = 3'(a[2*i]) + 3'(a[2*i+1]);
    return 4'(b[0]) + 4'(b[1]);
  endfunction

  function automatic logic [3:0] ones_even(input logic [15:0] bits16);
    logic [7:0] v;
    for (int i = 0; i < 8; i++) v[i] = bits16[2*i];
    return ones8(v);
  endfunction

  function automatic logic [3:0] ones_odd(input logic [15:0] bits16);
    logic [7:0] v;
    for (int i = 0; i < 8; i++) v[i] = bits16[2*i+1];
    return ones8(v);
  endfunction

  function automatic logic at_rail6(input logic [5:0] c);
    return (c == 6'd0) || (c == 6'd63);
  endfunction

  function automatic logic at_rail7(input logic [6:0] c);
    return (c == 7'd0) || (c == 7'd127);
  endfunction

  // STEP DECISION
  logic [5:0]  sum_e, sum_o;    // ones of the step so far, this word included (at most 32)
  logic        hi_e, hi_o;      // majority "1": the code under trial is too high
  logic [6:0]  onehot;          // the bit under trial
  logic [6:0]  below;           // the next bit to try (none after bit 0)
  logic [5:0]  onehot6, below6; // the same for the 6-bit trims
  logic [5:0]  trim_e_n, trim_o_n;
  logic [6:0]  zero_e_n, zero_o_n;
  logic        long_step;       // the bit under trial counts four words
  logic        last;            // this word ends the step
  logic        rail_e, rail_o;  // a zero code ends its search at 0 or 127

  always_comb begin
    skip      = {1'b0, settle_words} + 5'd1;
    sum_e     = {1'b0, acc_e} + {2'd0, ones_even(word)};
    sum_o     = {1'b0, acc_o} + {2'd0, ones_odd(word)};
    long_step = (bitn < LONG_BELOW);
    hi_e      = (sum_e >= (long_step ? HALF_LONG : HALF_SHORT));
    hi_o      = (sum_o >= (long_step ? HALF_LONG : HALF_SHORT));
    onehot    = 7'd1 << bitn;
    below     = onehot >> 1;
    onehot6   = 6'd1 << bitn;
    below6    = onehot6 >> 1;
    last      = (phase != IDLE) && (wait_n == 5'd0) && (!long_step || word_n == 2'd3);
    // clear the bit under trial if the slicer said "1" in the majority, then try the next bit
    trim_e_n = (hi_e ? (trim_e & ~onehot6) : trim_e) | below6;
    trim_o_n = (hi_o ? (trim_o & ~onehot6) : trim_o) | below6;
    zero_e_n = (hi_e ? (zero_e & ~onehot) : zero_e) | below;
    zero_o_n = (hi_o ? (zero_o & ~onehot) : zero_o) | below;
  end

  // zero_e_n and zero_o_n of the last step (bit 0 under trial), spelt out to keep the flag one gate
  // behind the majority
  assign rail_e = at_rail7({zero_e[6:1], zero_e[0] & ~hi_e});
  assign rail_o = at_rail7({zero_o[6:1], zero_o[0] & ~hi_o});

  // REGISTERS
  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      word      <= 16'd0;
      phase     <= IDLE;
      bitn      <= 3'd0;
      wait_n    <= 5'd0;
      word_n    <= 2'd0;
      acc_e     <= 5'd0;
      acc_o     <= 5'd0;
      trim_e    <= TRIM_MID;
      trim_o    <= TRIM_MID;
      zero_e    <= ZERO_MID;
      zero_o    <= ZERO_MID;
      cal       <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      rail_flag <= 1'b0;
    end else begin
      word <= (phase == ZERO) ? err16 : data16;

      if (start) begin
        phase     <= TRIM;
        bitn      <= 3'd5;
        wait_n    <= skip;
        word_n    <= 2'd0;
        acc_e     <= 5'd0;
        acc_o     <= 5'd0;
        trim_e    <= TRIM_MID;
        trim_o    <= TRIM_MID;
        zero_e    <= ZERO_MID;
        zero_o    <= ZERO_MID;
        cal       <= 1'b1;
        busy      <= 1'b1;
        done      <= 1'b0;
        rail_flag <= 1'b0;
      end else if (phase != IDLE) begin
        if (wait_n != 5'd0) begin
          wait_n <= wait_n - 5'd1;                  // a settling word: skipped
        end else if (!last) begin
          acc_e  <= sum_e[4:0];                     // at most 24 here
          acc_o  <= sum_o[4:0];
          word_n <= word_n + 2'd1;
        end else begin                              // the step's last word: decide
          acc_e  <= 5'd0;
          acc_o  <= 5'd0;
          word_n <= 2'd0;
          wait_n <= skip;
          if (phase == TRIM) begin
            trim_e <= trim_e_n;
            trim_o <= trim_o_n;
            if (bitn != 3'd0) begin
              bitn <= bitn - 3'd1;
            end else begin                          // trims found: the zero codes (already 64)
              phase <= ZERO;
              bitn  <= 3'd6;
            end
          end else begin
            zero_e <= zero_e_n;
            zero_o <= zero_o_n;
            if (bitn != 3'd0) begin
              bitn <= bitn - 3'd1;
            end else begin                          // finished
              phase     <= IDLE;
              cal       <= 1'b0;
              busy      <= 1'b0;
              done      <= 1'b1;
              rail_flag <= at_rail6(trim_e) || at_rail6(trim_o) || rail_e || rail_o;
            end
          end
        end
      end
    end

endmodule

`default_nettype wire
