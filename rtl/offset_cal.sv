// offset_cal: slicer offset calibration of comet-rx, on ck125.
//
// With cal = 1 every slicer's inputs are shorted at the slicer (design review R3), so each decision is
// the sign of that slicer's offset plus its trim. A start pulse runs two successive-approximation
// searches, MSB first, the two slicers of a kind at once:
//   1. the data slicers' trims trim_e (even bits of data16) and trim_o (odd bits), 6 bits each;
//   2. the error slicers' zero codes zero_e (even bits of err16) and zero_o (odd bits), 7 bits each.
// A higher code makes a slicer say 1 more often, so a step sets its bit, waits, and counts the ones of
// 32 decisions of each slicer (four words: 8 even and 8 odd decisions a word); 16 or more ones (a tie
// counts as "1") mean the code is too high and the bit is cleared, else it is kept.
//
// Timing of a step: the code changes at a ck edge; the next settle_words words are skipped (deser4,
// gearbox and the DAC's settling; sampled with the change); the 4 words after them are counted, and
// the step's decision and the next code are registered at the edge that takes the 4th. A step is
// settle_words + 4 cycles; a calibration is 6 + 7 = 13 steps, 13 x (settle_words + 4) cycles after the
// start pulse (130 cycles, 1.04 us at the default settle_words = 6).
//
// Protocol: start (a one-cycle pulse) begins a calibration, also one already running (it restarts from
// the top). At that edge trims go to 32 and zero codes to 64 (each search's first trial), cal and busy
// go to 1, done and rail_flag to 0. The error slicers' zero codes stay 64 while the trims are searched;
// the trims, once found, hold through the zero-code search. At the edge that takes the last decision,
// cal and busy go to 0 and done to 1: done is a LEVEL, held until the next start. rail_flag is set at
// that edge if a trim ended at 0 or 63 or a zero code at 0 or 127 (the search ran out of range), and
// is held with done. Codes change only at edges where a step ends (or at start), so they are glitch-free
// registers. Reset (asynchronous, active low): trims 32, zero codes 64, all flags 0.
//
// data16, err16: from gearbox_2to1, bit i the i-th bit in time, even bits from the even slicers;
// stable at the ck125 edge (no register needed here). settle_words: a register of regs (default 6).
`default_nettype none

module offset_cal (
  input  wire        ck,            // ck125
  input  wire        rstb,          // asynchronous, active low
  input  wire        start,         // pulse: begin (or restart) a calibration
  input  wire [15:0] data16,        // data word, bit 0 earliest, even bits from the even slicer
  input  wire [15:0] err16,         // error word, same order
  input  wire [3:0]  settle_words,  // words skipped after each code change
  output logic       cal,           // 1 while calibrating: slicers' inputs shorted
  output logic [5:0] trim_e,        // even data slicer's trim (dac_trim6), MSB first
  output logic [5:0] trim_o,        // odd data slicer's trim
  output logic [6:0] zero_e,        // even error slicer's zero code (dac_thr7)
  output logic [6:0] zero_o,        // odd error slicer's zero code
  output logic       done,          // level: finished, until the next start
  output logic       busy,          // calibrating
  output logic       rail_flag      // a code ended at an end of its range; with done
);

  localparam logic [5:0] TRIM_MID = 6'd32;
  localparam logic [6:0] ZERO_MID = 7'd64;
  localparam logic [5:0] HALF     = 6'd16;    // ones of 32 that mean "1" (ties count as "1")

  typedef enum logic [1:0] {IDLE, TRIM, ZERO} phase_t;

  phase_t     phase;
  logic [2:0] bitn;        // bit under trial: 5..0 in TRIM, 6..0 in ZERO
  logic [3:0] wait_n;      // words still to skip in this step
  logic [1:0] word_n;      // words counted in this step, before this one
  logic [4:0] acc_e;       // ones counted so far (at most 24 before the 4th word)
  logic [4:0] acc_o;

  // ones among the 8 even (bits 0, 2, .., 14) and 8 odd (1, 3, .., 15) decisions of a word
  // (a balanced tree of 2-, 3- and 4-bit adders each)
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

  logic [15:0] word;
  logic [5:0]  sum_e, sum_o;   // ones of the step so far, this word included (at most 32)
  logic        hi_e, hi_o;     // majority "1": the code under trial is too high
  logic [6:0]  onehot;         // the bit under trial
  logic [6:0]  below;          // the next bit to try (none after bit 0)
  logic [5:0]  onehot6, below6; // the same for the 6-bit trims
  logic [5:0]  trim_e_n, trim_o_n;
  logic [6:0]  zero_e_n, zero_o_n;
  logic        last;           // this word ends the step

  always_comb begin
    word   = (phase == ZERO) ? err16 : data16;
    sum_e  = {1'b0, acc_e} + {2'd0, ones_even(word)};
    sum_o  = {1'b0, acc_o} + {2'd0, ones_odd(word)};
    hi_e   = (sum_e >= HALF);
    hi_o   = (sum_o >= HALF);
    onehot = 7'd1 << bitn;
    below  = onehot >> 1;
    onehot6 = 6'd1 << bitn;
    below6  = onehot6 >> 1;
    last   = (phase != IDLE) && (wait_n == 4'd0) && (word_n == 2'd3);
    // clear the bit under trial if the slicer said "1" in the majority, then try the next bit
    trim_e_n = (hi_e ? (trim_e & ~onehot6) : trim_e) | below6;
    trim_o_n = (hi_o ? (trim_o & ~onehot6) : trim_o) | below6;
    zero_e_n = (hi_e ? (zero_e & ~onehot) : zero_e) | below;
    zero_o_n = (hi_o ? (zero_o & ~onehot) : zero_o) | below;
  end

  function automatic logic at_rail6(input logic [5:0] c);
    return (c == 6'd0) || (c == 6'd63);
  endfunction

  function automatic logic at_rail7(input logic [6:0] c);
    return (c == 7'd0) || (c == 7'd127);
  endfunction

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      phase     <= IDLE;
      bitn      <= 3'd0;
      wait_n    <= 4'd0;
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
    end else if (start) begin
      phase     <= TRIM;
      bitn      <= 3'd5;
      wait_n    <= settle_words;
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
      if (wait_n != 4'd0) begin
        wait_n <= wait_n - 4'd1;                  // a settling word: skipped
      end else if (!last) begin
        acc_e  <= sum_e[4:0];                     // at most 24 here
        acc_o  <= sum_o[4:0];
        word_n <= word_n + 2'd1;
      end else begin                              // the step's 4th word: decide
        acc_e  <= 5'd0;
        acc_o  <= 5'd0;
        word_n <= 2'd0;
        wait_n <= settle_words;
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
            rail_flag <= at_rail6(trim_e) || at_rail6(trim_o)
                         || at_rail7(zero_e_n) || at_rail7(zero_o_n);
          end
        end
      end
    end

endmodule

`default_nettype wire
