// prbs7_check: PRBS7 (x^7 + x^6 + 1) checker on 16-bit words at ck125.
//
// Sequence: b[n] = b[n-6] xor b[n-7] (period 127). The checker runs its own generator once seeded, so
// every wrong bit counts once (a self-synchronising checker would count it three times).
//
// Seeding (design review R8): `seed` clears the counts and flags and arms the hunt. A word seeds the
// generator only if it is a PRBS7 word itself (its 9 internal taps agree) and its last 7 bits are not
// all zero, so an all-zero start never seeds. After a seed, two clean words (32 bits) declare `locked`;
// an error before that drops the seed and the hunt goes on (from that same word if it seeds). With
// `seed` and a usable word in the same cycle, that word seeds.
//
// Counting: from the declaration of lock to the next `seed`, every compared bit and every wrong bit
// is counted, including the 32 bits that proved lock and everything after a loss of lock. Both
// counters saturate at all ones: `bits` is BITS_W = 32 b (2^32 - 1 bits, 2.1 s at 2 Gb/s), `errors`
// is ERRS_W = 32 b.
//
// Loss of lock: 8 or more wrong bits in four successive words (64 bits, the window slides one word
// at a time) while locked clears `locked` and sets `lock_lost`, which holds until the next `seed`.
// The generator runs on: 32 clean bits declare `locked` again (a burst of noise); a slipped stream
// keeps failing and the sequencer reseeds.
//
// Pipeline: din, en and seed are registered first (din comes from the ck250 domain), then checked;
// the flags and counts change two ck125 edges after the word was presented.
`default_nettype none

module prbs7_check #(
  parameter int BITS_W = 32,
  parameter int ERRS_W = 32
) (
  input  wire               ck,         // ck125
  input  wire               rstb,       // asynchronous, active low
  input  wire  [15:0]       din,        // data word from gearbox_2to1
  input  wire               en,         // din is a word of the stream; 0: skipped, generator holds
  input  wire               order,      // 0: din[0] earliest; 1: din[15] earliest (static)
  input  wire               seed,       // command: clear counts and flags, seed from a usable word
  output logic              locked,     // 32 clean bits since the seed or since the last error run
  output logic              lock_lost,  // >= 8 errors in 64 bits while locked; held until `seed`
  output logic              hunting,    // armed by `seed`, lock not yet declared since
  output logic [BITS_W-1:0] bits,       // bits compared, saturating
  output logic [ERRS_W-1:0] errors      // wrong bits, saturating
);

  typedef enum logic [1:0] {IDLE, HUNT, VERIFY, RUN} state_t;

  // ---- equations ----------------------------------------------------------------------------------
  // Generator state s: s[k] = b[n-1-k], the latest bit in s[0].

  // The 16 bits that follow state s, bit 0 earliest.
  function automatic logic [15:0] prbs_word(input logic [6:0] s);
    logic [6:0] h;
    h = s;
    for (int i = 0; i < 16; i++) begin
      prbs_word[i] = h[5] ^ h[6];                 // b[n] = b[n-6] ^ b[n-7]
      h = {h[5:0], prbs_word[i]};
    end
  endfunction

  // Generator state after a word (bit 0 earliest): its last 7 bits.
  function automatic logic [6:0] state_after(input logic [15:0] word);
    for (int k = 0; k < 7; k++) state_after[k] = word[15-k];
  endfunction

  // A word is a PRBS7 word if word[i] = word[i-6] ^ word[i-7] for i = 7..15.
  function automatic logic is_prbs_word(input logic [15:0] word);
    return (word[15:7] ^ word[9:1] ^ word[8:0]) == 9'd0;
  endfunction

  function automatic logic [4:0] ones16(input logic [15:0] v);
    ones16 = '0;
    for (int i = 0; i < 16; i++) ones16 = ones16 + 5'(v[i]);
  endfunction

  function automatic logic [15:0] reverse16(input logic [15:0] v);
    for (int i = 0; i < 16; i++) reverse16[i] = v[15-i];
  endfunction

  // ---- input registers ----------------------------------------------------------------------------
  logic [15:0] din_q;
  logic        en_q, seed_q;

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      din_q  <= '0;
      en_q   <= 1'b0;
      seed_q <= 1'b0;
    end else begin
      din_q  <= din;
      en_q   <= en;
      seed_q <= seed;
    end

  // ---- check --------------------------------------------------------------------------------------
  state_t      st;
  logic [6:0]  gen;          // generator state
  logic        clean1;       // one clean word seen towards the 32 clean bits
  logic [4:0]  win1, win2, win3;   // wrong bits in the three previous words

  logic [15:0] w, expd;
  logic [4:0]  nerr;
  logic [6:0]  win_sum;
  logic        can_seed;
  logic [BITS_W:0] bits_sum;
  logic [ERRS_W:0] errs_sum;

  always_comb begin
    w        = order ? reverse16(din_q) : din_q;
    expd     = prbs_word(gen);
    nerr     = ones16(w ^ expd);
    win_sum  = 7'(nerr) + 7'(win1) + 7'(win2) + 7'(win3);
    can_seed = is_prbs_word(w) && (state_after(w) != 7'd0);
    bits_sum = {1'b0, bits} + (BITS_W+1)'(16);
    errs_sum = {1'b0, errors} + (ERRS_W+1)'(nerr);
  end

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      st        <= IDLE;
      gen       <= '0;
      clean1    <= 1'b0;
      win1      <= '0;
      win2      <= '0;
      win3      <= '0;
      locked    <= 1'b0;
      lock_lost <= 1'b0;
      bits      <= '0;
      errors    <= '0;
    end else if (seed_q) begin
      bits      <= '0;
      errors    <= '0;
      locked    <= 1'b0;
      lock_lost <= 1'b0;
      clean1    <= 1'b0;
      if (en_q && can_seed) begin
        st  <= VERIFY;
        gen <= state_after(w);
      end else begin
        st  <= HUNT;
      end
    end else if (en_q) begin
      case (st)
        IDLE: ;                                   // never seeded: nothing compared
        HUNT:
          if (can_seed) begin
            st     <= VERIFY;
            gen    <= state_after(w);
            clean1 <= 1'b0;
          end
        VERIFY:
          if (nerr == 5'd0) begin
            gen <= state_after(expd);
            if (clean1) begin                     // 32 clean bits: lock, start counting
              st     <= RUN;
              locked <= 1'b1;
              bits   <= BITS_W'(32);
              clean1 <= 1'b0;
              win1   <= '0;
              win2   <= '0;
              win3   <= '0;
            end else begin
              clean1 <= 1'b1;
            end
          end else if (can_seed) begin            // wrong seed: take this word instead
            gen    <= state_after(w);
            clean1 <= 1'b0;
          end else begin
            st     <= HUNT;
            clean1 <= 1'b0;
          end
        RUN: begin
          gen    <= state_after(expd);
          bits   <= bits_sum[BITS_W] ? '1 : bits_sum[BITS_W-1:0];
          errors <= errs_sum[ERRS_W] ? '1 : errs_sum[ERRS_W-1:0];
          win1   <= nerr;
          win2   <= win1;
          win3   <= win2;
          if (locked) begin
            if (win_sum >= 7'd8) begin
              locked    <= 1'b0;
              lock_lost <= 1'b1;
              clean1    <= 1'b0;
            end
          end else if (nerr != 5'd0) begin
            clean1 <= 1'b0;
          end else if (clean1) begin              // 32 clean bits again
            locked <= 1'b1;
            clean1 <= 1'b0;
            win1   <= '0;
            win2   <= '0;
            win3   <= '0;
          end else begin
            clean1 <= 1'b1;
          end
        end
        default: st <= IDLE;
      endcase
    end

  assign hunting = (st == HUNT) || (st == VERIFY);

endmodule

`default_nettype wire
