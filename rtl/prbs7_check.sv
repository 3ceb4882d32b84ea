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
// the flags and `bits` change two ck125 edges after the word was presented, `errors` and a loss of
// lock three (each has a cycle of its own; a seed clears them at the second edge, as it clears the
// rest).
//
// Structure for the 8 ns ck125 cycle at the flow's slow Liberty corner (docs/notes/flow-cdr-loop-path.md):
// the wrong bits of a word are counted in a balanced adder tree; a clean word is found by equality,
// not by the count; the window's three older words are summed from registers beside the count; and
// the error counter adds the count to its low 5 bits only, its upper bits taking an increment made
// from the register alone (carry select), so no adder runs the counter's full width after the count;
// the count is registered before it is added.
// The word is put in time order as it is registered, and the generator is held as its next expected
// word (its state is that word's last 7 bits), so the comparison starts at the registers' outputs.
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

  // Ones in a word: a balanced tree of 2-, 3-, 4- and 5-bit adders.
  function automatic logic [4:0] ones16(input logic [15:0] v);
    logic [1:0] a [8];
    logic [2:0] b [4];
    logic [3:0] c [2];
    for (int i = 0; i < 8; i++) a[i] = 2'(v[2*i]) + 2'(v[2*i+1]);
    for (int i = 0; i < 4; i++) b[i] = 3'(a[2*i]) + 3'(a[2*i+1]);
    for (int i = 0; i < 2; i++) c[i] = 4'(b[2*i]) + 4'(b[2*i+1]);
    return 5'(c[0]) + 5'(c[1]);
  endfunction

  function automatic logic [15:0] reverse16(input logic [15:0] v);
    for (int i = 0; i < 16; i++) reverse16[i] = v[15-i];
  endfunction

  // ---- input registers ----------------------------------------------------------------------------
  logic [15:0] din_q;        // in time order (bit 0 earliest): `order` is applied here
  logic        en_q, seed_q;

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      din_q  <= '0;
      en_q   <= 1'b0;
      seed_q <= 1'b0;
    end else begin
      din_q  <= order ? reverse16(din) : din;
      en_q   <= en;
      seed_q <= seed;
    end

  // ---- check --------------------------------------------------------------------------------------
  state_t      st;
  logic [15:0] expd_q;       // the generator's next word; its state is the last word's 7 last bits
  logic        clean1;       // one clean word seen towards the 32 clean bits
  logic [4:0]  win1, win2, win3, win4;   // wrong bits in the four previous words
  logic        judged;       // the last word was compared while locked

  logic [15:0] w, expd;
  logic [4:0]  nerr;
  logic        clean;        // the word equals the generator's: nerr == 0
  logic [6:0]  win_sum;      // wrong bits in the four previous words
  logic        win_full;     // 8 or more of them
  logic        can_seed;
  logic [BITS_W:0] bits_sum;
  logic [4:0]  nerr_q;       // the last word's wrong bits, counted into `errors` one edge later
  logic        nerr_v;       // ... if that word was compared in RUN
  logic [ERRS_W-1:0] errs_next;   // errors + nerr_q, saturating

  always_comb begin
    w        = din_q;
    expd     = expd_q;
    nerr     = ones16(w ^ expd);
    clean    = (w == expd);
    win_sum  = 7'(win1) + 7'(win2) + 7'(win3) + 7'(win4);      // registers only
    win_full = (win_sum >= 7'd8);
    can_seed = is_prbs_word(w) && (state_after(w) != 7'd0);
    bits_sum = {1'b0, bits} + (BITS_W+1)'(16);
  end

  localparam int LO_W = 5;   // the counter's low part, as wide as the count (<= 16): all that adds it
  generate
    if (ERRS_W > LO_W) begin : g_errs_split
      logic [LO_W:0]          lo_sum;
      logic [ERRS_W-LO_W-1:0] hi, hi_inc;
      always_comb begin
        hi     = errors[ERRS_W-1:LO_W];
        hi_inc = hi + 1'b1;                          // from the register alone
        lo_sum = {1'b0, errors[LO_W-1:0]} + (LO_W+1)'(nerr_q);
        if (!lo_sum[LO_W])  errs_next = {hi, lo_sum[LO_W-1:0]};
        else if (&hi)       errs_next = '1;          // the whole counter overflows: saturate
        else                errs_next = {hi_inc, lo_sum[LO_W-1:0]};
      end
    end else begin : g_errs_whole
      logic [ERRS_W:0] errs_sum;
      always_comb begin
        errs_sum  = {1'b0, errors} + (ERRS_W+1)'(nerr_q);
        errs_next = errs_sum[ERRS_W] ? '1 : errs_sum[ERRS_W-1:0];
      end
    end
  endgenerate

  // ---- flags ------------------------------------------------------------------------------------
  // The loss of lock is judged an edge after the window's last word, on registered counts alone: a
  // word's popcount and the lock decision together left no setup margin at the slow corner.
  logic drop, declare_q;
  assign drop      = judged && locked && win_full;
  assign declare_q = en_q && clean1 && ((st == VERIFY) || (st == RUN && !locked));

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      locked    <= 1'b0;
      lock_lost <= 1'b0;
      judged    <= 1'b0;
    end else begin
      judged    <= !seed_q && en_q && (st == RUN) && locked;
      locked    <= !seed_q && ((locked && !drop) || (declare_q && clean));
      lock_lost <= !seed_q && (lock_lost || drop);
    end

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      st        <= IDLE;
      expd_q    <= '0;                            // prbs_word(0)
      clean1    <= 1'b0;
      win1      <= '0;
      win2      <= '0;
      win3      <= '0;
      win4      <= '0;
      bits      <= '0;
    end else if (seed_q) begin
      bits      <= '0;
      clean1    <= 1'b0;
      if (en_q && can_seed) begin
        st  <= VERIFY;
        expd_q <= prbs_word(state_after(w));
      end else begin
        st  <= HUNT;
      end
    end else if (en_q) begin
      case (st)
        IDLE: ;                                   // never seeded: nothing compared
        HUNT:
          if (can_seed) begin
            st     <= VERIFY;
            expd_q <= prbs_word(state_after(w));
            clean1 <= 1'b0;
          end
        VERIFY:
          if (clean) begin
            expd_q <= prbs_word(state_after(expd));
            if (clean1) begin                     // 32 clean bits: lock, start counting
              st     <= RUN;
              bits   <= BITS_W'(32);
              clean1 <= 1'b0;
              win1   <= '0;
              win2   <= '0;
              win3   <= '0;
              win4   <= '0;
            end else begin
              clean1 <= 1'b1;
            end
          end else if (can_seed) begin            // wrong seed: take this word instead
            expd_q <= prbs_word(state_after(w));
            clean1 <= 1'b0;
          end else begin
            st     <= HUNT;
            clean1 <= 1'b0;
          end
        RUN: begin
          expd_q <= prbs_word(state_after(expd));
          bits   <= bits_sum[BITS_W] ? '1 : bits_sum[BITS_W-1:0];
          win1   <= nerr;
          win2   <= win1;
          win3   <= win2;
          win4   <= win3;
          if (!locked) begin                      // clean1 is 0 throughout a lock
            if (!clean) begin
              clean1 <= 1'b0;
            end else if (clean1) begin            // 32 clean bits again
              clean1 <= 1'b0;
              win1   <= '0;
              win2   <= '0;
              win3   <= '0;
              win4   <= '0;
            end else begin
              clean1 <= 1'b1;
            end
          end
        end
        default: st <= IDLE;
      endcase
    end

  // The error count, one edge behind the word's check: a word's wrong bits are registered (nerr_q)
  // and added at the next edge. A seed clears the count, and drops a count not yet added (the old
  // count would have been cleared with it).
  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      errors <= '0;
      nerr_q <= '0;
      nerr_v <= 1'b0;
    end else begin
      nerr_q <= nerr;
      nerr_v <= !seed_q && en_q && (st == RUN);
      if (seed_q)      errors <= '0;
      else if (nerr_v) errors <= errs_next;
    end

  assign hunting = (st == HUNT) || (st == VERIFY);

endmodule

`default_nettype wire
