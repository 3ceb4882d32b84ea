// cdr_mm: baud-rate Mueller-Muller CDR loop and dLev tracking, one update a 16-bit word (ck125).
//
// Phase detector: mm_pd on the registered word and the previous word's last bits; its vote v is
// +1 (code up: sampling early), -1 (code down) or 0. The vote compares 32 times the word's sum with
// pd_bias times its data transitions instead of zero (1/32 of a vote a transition): at a bias of 0
// the loop settles 105 / 73 / 84 ps before the centre of the model's 1e-12 bathtub at tt / ss / ff,
// and no constant bias centres all three (design review X1). centre_train trains the bias; the
// register's value (-8) is its fallback (docs/notes/cdr-centre-bias.md). hold stops the votes for
// its scans and eye checks.
//
// Second-order loop (design review R7), in codes of the interpolator, FP = 16 fractional bits:
//     phase[k+1] = phase[k] + freq[k] + v Kp      Kp = 2^-(3 + kp_sel) code     (<= 1/8 code)
//     freq[k+1]  = freq[k]  + v Ki                Ki = 2^-(8 + ki_sel) code/cycle
//     cdr_code   = round(phase) mod 64
// phase wraps modulo 64 codes (the interpolator is a circle: a frequency offset turns it for ever);
// freq saturates at +-(1 - 2^-16) code a cycle, never wraps: the slew of pi_decode (one step a
// cycle) is the most that can be followed. +-200 ppm at 2 GBd is 0.1024 code a ck125 cycle, a tenth
// of freq's span; the integral path holds it with v balanced at zero.
//
// Latency: the word is registered at the ck125 edge that takes it from the gearbox; the next edge
// registers the adder tree's partial sums, the one after the vote; the edge after that registers
// phase and cdr_code, and pi_decode applies the code at the next: four ck125 cycles from the word's
// capture to the interpolator's switches (the gearbox and the deserialisers add about two more: the
// 6 budgeted). The tree's two halves and the loop's update each take a cycle of their own for the
// flow's 8 ns at its slow Liberty corner (docs/notes/rtl-timing-restructure.md). dLev moves a cycle
// after the phase, from the same word.
//
// The phase is held as phase + 1/2 code (phase_h), so that the nearest code is phase_h's integer
// part, with no rounding adder after the loop's sum; `phase` itself is a wire for the benches.
//
// dLev (design review R4): sign-sign on data-one bits. Per word, among the bits with data 1, more
// error bits 1 (above the threshold) than 0 move dLev up by 2^-dlev_step_sel code, more 0 than 1
// move it down; FD = 8 fractional bits, dLev held in 0 .. 127 + 255/256 codes, never wrapping.
// thr = zero - dLev (integer part), saturated at 0; dlev_sat (sticky until `clear`) is set when,
// with the loop running, a threshold saturates or dLev's integer part reaches 127.
//
// Lock detector: over blocks of 64 words with the loop running, `locked` is set at the end of a
// block when at least LOCK_MIN_VOTES words voted, |ups - downs| <= LOCK_MAX_BAL for the phase and
// for dLev's own moves, and the integral path is within 1/4 code a cycle; it is cleared at the end
// of a block that fails. A dead channel (no votes), a loop still slewing (a net 80 % of the votes
// one way at 0.1 code a cycle) and a dLev still ramping from the zero codes (phase votes balanced by
// chance) are not locked. A phase slipping through the UI at +-2000 ppm balances its votes too, and
// is declared locked until the integral path runs past its bound. The balance serves acquisition
// only: a loop that follows sinusoidal jitter votes one way for much of each half period.
//
// Loss of lock (`lost`) reads nothing of the data pattern. At the end of a block it is set when
// fewer than LOST_MIN_VOTES words voted, the integral path is beyond 1/4 code a cycle (the +-200 ppm
// to hold and the jitter curve's steepest slope, 188 ppm, take at most 0.2), or dLev is under
// DLEV_FLOOR codes (a dead channel); it is cleared at the end of a block that passes.
//
// clear (a pulse, priority over en): phase to code_init, freq to 0, dLev to dlev_init, dlev_sat,
// locked, lost and the block to zero.
`default_nettype none

module cdr_mm (
  input  wire         ck,             // ck125
  input  wire         rstb,           // asynchronous, active low
  input  wire         en,             // loop runs; 0: holds
  input  wire         clear,          // pulse: start values
  input  wire  [15:0] data16,         // from gearbox_2to1, bit 0 earliest
  input  wire  [15:0] err16,
  input  wire  [6:0]  zero_e,         // error slicers' zero codes (offset_cal)
  input  wire  [6:0]  zero_o,
  input  wire  [5:0]  code_init,      // start code
  input  wire  [2:0]  kp_sel,         // Kp = 2^-(3 + kp_sel) code
  input  wire  [2:0]  ki_sel,         // Ki = 2^-(8 + ki_sel) code a cycle
  input  wire  [2:0]  dlev_step_sel,  // dLev step = 2^-dlev_step_sel code
  input  wire  [6:0]  dlev_init,      // dLev start, threshold codes
  input  wire  [5:0]  pd_bias,        // signed, 1/32 vote a transition: the sum that counts as balanced
  input  wire         hold,           // no votes: phase runs on freq, dLev and lock detector held
  input  wire         dev_zero,       // pulse: code_dev from zero
  input  wire         kick,           // pulse: the phase moves by kick_q4 instead of a vote
  input  wire  [7:0]  kick_q4,        // signed, quarter codes
  output logic [5:0]  cdr_code,       // target to pi_decode
  output logic [6:0]  thr_e,          // zero_e - dLev, saturated at 0
  output logic [6:0]  thr_o,          // zero_o - dLev, saturated at 0
  output logic [6:0]  dlev,           // dLev, integer part
  output logic        dlev_sat,       // a threshold saturated or dLev at its top (sticky)
  output logic [1:0]  vote,           // last word's vote: 01 up, 11 down, 00 none
  output logic        locked,         // lock detector
  output logic        lost,           // loss of lock, pattern-independent
  output logic [7:0]  code_dev        // signed, 1/16 code: phase less its frequency trend
);

  localparam int FP = 16;                         // fractional bits of phase and freq
  localparam int PW = 6 + FP;                     // phase: 6 integer bits, modulo 64
  localparam int FW = FP + 2;                     // freq: signed, |freq| < 1 code a cycle
  localparam int FD = 8;                          // fractional bits of dLev
  localparam int LOCK_MIN_VOTES = 16;             // of 64 words
  localparam int LOCK_MAX_BAL   = 16;             // |ups - downs| of 64 words
  localparam int LOST_MIN_VOTES = 8;              // of 64 words
  localparam logic [6:0] DLEV_FLOOR = 7'd8;       // codes
  // a frequency the loop may lock at: |freq| <= 1/4 code a cycle (about 490 ppm, 2.4 times the
  // +-200 ppm the lane must hold); beyond it the phase is rotating, not locked (+-2000 ppm learns
  // freq at its rail, and the vote balance alone declared a false lock there)
  localparam logic signed [FW-1:0] FREQ_LOCK = FW'(1 << (FP - 2));

  localparam logic signed [FW-1:0] FREQ_MAX = FW'((1 << FP) - 1);
  localparam logic signed [FW-1:0] FREQ_MIN = -FREQ_MAX;

  // ---- input registers: the words cross from the ck250 domain ------------------------------------
  // mm_pd's pair votes are made from the words ahead of this register (a few gates), so that its
  // adder tree starts at registers (dLev's per-bit terms, h1 below, are one gate after d_q, e_q).
  logic [15:0] d_q, e_q;
  logic [47:0] pairs, pairs_q;                    // mm_pd_pairs of d_q with the word before's last bits
  logic [15:0] trans;                             // data transitions of each pair
  logic [11:0] trans_q;                           // their count in each quarter, 3 bits each

  mm_pd_pairs u_pairs (.data16(data16), .err16(err16), .d_prev(d_q[15]), .e_prev(e_q[15]),
                       .pairs(pairs));
  assign trans = data16 ^ {data16[14:0], d_q[15]};

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      d_q <= '0; e_q <= '0; pairs_q <= '0; trans_q <= '0;
    end else begin
      d_q <= data16; e_q <= err16; pairs_q <= pairs;
      for (int i = 0; i < 4; i++)
        trans_q[3*i +: 3] <= 3'(trans[4*i]) + 3'(trans[4*i+1]) + 3'(trans[4*i+2]) + 3'(trans[4*i+3]);
    end

  // ---- phase detector, registered -----------------------------------------------------------------
  // The adder tree's four partial sums are registered (parts_q), then the vote itself: the loop
  // starts at up and dn. This is the sixth and last ck125 cycle of the loop's latency budget.
  // The bias is per transition, so that a word of a long run is not pushed by it: the vote is the
  // sign of 32 S - b T (S the pair sum, T the word's transitions, b = pd_bias): with L = floor(b T /
  // 32), up where S > L, down where S < L, or S = L when b T / 32 is not whole. A table of L and of
  // that flag for T = 0 .. 16, filled one entry a cycle by an accumulator, keeps any multiplier or
  // wide adder out of the loop.
  logic [19:0]       parts, parts_q;
  logic signed [6:0] pd_sum;
  logic [4:0]        n_trans;                     // transitions in the word, 0 .. 16
  logic signed [5:0] lim [17];                    // floor(b T / 32)
  logic [16:0]       frac;                        // b T / 32 is not whole
  logic signed [5:0] lim_at;                      // this word's limit, registered
  logic              frac_at;

  mm_pd_sum u_pd (.pairs(pairs_q), .parts(parts), .parts_q(parts_q), .sum(pd_sum));

  assign n_trans = (5'(trans_q[2:0]) + 5'(trans_q[5:3])) + (5'(trans_q[8:6]) + 5'(trans_q[11:9]));

  // the table: entry k from the accumulator's k b
  logic [4:0]         fill;
  logic signed [10:0] acc;

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      fill <= '0; acc <= '0; frac <= '0;
      for (int k = 0; k < 17; k++) lim[k] <= '0;
    end else begin
      lim[fill]  <= 6'(acc >>> 5);
      frac[fill] <= (acc[4:0] != 5'd0);
      if (fill == 5'd16) begin
        fill <= '0; acc <= '0;
      end else begin
        fill <= fill + 5'd1;
        acc  <= acc + 11'($signed(pd_bias));
      end
    end

  logic vote_up, vote_dn;                         // the tree's vote, ahead of its register
  logic up, dn;                                   // the registered vote of the word before last
  assign vote_up = (pd_sum > 7'(lim_at)) && !hold;
  assign vote_dn = ((pd_sum < 7'(lim_at)) || (frac_at && pd_sum == 7'(lim_at))) && !hold;
  assign vote = up ? 2'b01 : dn ? 2'b11 : 2'b00;

  // ---- loop ---------------------------------------------------------------------------------------
  localparam logic [PW-1:0] HALF = PW'(1) << (FP - 1);   // 1/2 code

  logic        [PW-1:0] phase_h, phase_n, kp_step;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        [PW-1:0] phase;                    // read by the benches only
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [FW-1:0] freq, freq_n, ki_step;

  // The gains' steps and their negatives, and dLev's step, registered from the static selects
  // (a register write reaches the loop two cycles later).
  logic        [PW-1:0] kp_neg;
  logic signed [FW-1:0] ki_neg;

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      kp_step <= '0; kp_neg <= '0; ki_step <= '0; ki_neg <= '0;
    end else begin
      kp_step <= PW'(1) << (FP - 3 - int'(kp_sel));
      kp_neg  <= -(PW'(1) << (FP - 3 - int'(kp_sel)));
      ki_step <= FW'(1) << (FP - 8 - int'(ki_sel));
      ki_neg  <= -(FW'(1) << (FP - 8 - int'(ki_sel)));
    end

  // The vote selects each path's step (v Kp, v Ki) as it is registered, so the phase is one
  // three-operand sum from registers and the frequency one sum and its saturation.
  logic        [PW-1:0] kp_term;
  logic signed [FW-1:0] ki_term;

  function automatic logic signed [FW-1:0] sat_freq(input logic signed [FW-1:0] f);
    // |freq| < 2^FP and the step <= 2^(FP-8): a sum leaves +-(2^FP - 1) only into the next binade,
    // which its top two bits show (01: >= 2^FP, 10: <= -2^FP); no compare after the add
    case (f[FW-1:FW-2])
      2'b01:   return FREQ_MAX;
      2'b10:   return FREQ_MIN;
      default: return f;
    endcase
  endfunction

  always_comb begin
    phase_n = phase_h + PW'(freq) + kp_term;      // freq sign-extended: modulo 64 codes
    freq_n  = sat_freq(freq + ki_term);
  end

  assign phase = phase_h - HALF;                  // the loop's phase (benches; no logic reads it)
  assign cdr_code = phase_h[PW-1:FP];             // the nearest code

  // ---- dLev ---------------------------------------------------------------------------------------
  // Per word: sum over the data-one bits of +1 (error 1) or -1 (error 0), in a balanced tree as in
  // mm_pd. The tree's four partial sums are registered, then its sum, and the dLev loop takes the
  // sign: dLev moves one cycle after the phase's vote for the same word.
  logic signed [1:0] h1 [16];
  logic signed [2:0] h2 [8];
  logic signed [3:0] h3 [4];
  logic [15:0]       h3_q;                        // h3, registered, 4 bits each
  logic signed [4:0] h4 [2];
  logic signed [5:0] h5;                          // data-one bits with error 1 less those with 0
  logic          dl_up, dl_dn;                    // h5's sign, registered: dLev up / down

  always_comb begin
    for (int i = 0; i < 16; i++) h1[i] = !d_q[i] ? 2'sd0 : e_q[i] ? 2'sd1 : -2'sd1;
    for (int i = 0; i < 8; i++)  h2[i] = 3'(h1[2*i]) + 3'(h1[2*i+1]);
    for (int i = 0; i < 4; i++)  h3[i] = 4'(h2[2*i]) + 4'(h2[2*i+1]);
    for (int i = 0; i < 2; i++)  h4[i] = 5'($signed(h3_q[8*i +: 4])) + 5'($signed(h3_q[8*i+4 +: 4]));
    h5 = 6'(h4[0]) + 6'(h4[1]);
  end

  dlev_track #(.FD(FD)) u_dlev (.ck(ck), .rstb(rstb), .clear(clear), .en(en), .init(dlev_init),
                                .step_sel(dlev_step_sel), .up(dl_up), .dn(dl_dn), .level(dlev));


  logic [7:0] diff_e, diff_o;                     // zero - dLev, 8 b two's complement
  assign diff_e = {1'b0, zero_e} - {1'b0, dlev};
  assign diff_o = {1'b0, zero_o} - {1'b0, dlev};

  // ---- lock detector ------------------------------------------------------------------------------
  logic [5:0]        blk;                         // word in the block
  logic [6:0]        n_votes;                     // words that voted, 0..64
  logic signed [7:0] bal;                         // ups - downs, -64..64
  logic [6:0]        n_votes_n;
  logic signed [7:0] bal_n;
  logic signed [7:0] dbal, dbal_n;               // dLev moves, up - down, -64..64
  logic              bal_ok, dbal_ok, freq_ok;    // within LOCK_MAX_BAL, FREQ_LOCK either way

  // Bounds as two comparisons each, without the negation of an absolute value.
  always_comb begin
    n_votes_n = n_votes + 7'(up | dn);
    bal_n = bal + (up ? 8'sd1 : 8'sd0) - (dn ? 8'sd1 : 8'sd0);
    dbal_n = dbal + (dl_up ? 8'sd1 : 8'sd0) - (dl_dn ? 8'sd1 : 8'sd0);
    bal_ok = (bal_n >= -8'(LOCK_MAX_BAL)) && (bal_n <= 8'(LOCK_MAX_BAL));
    dbal_ok = (dbal_n >= -8'(LOCK_MAX_BAL)) && (dbal_n <= 8'(LOCK_MAX_BAL));
    freq_ok = (freq >= -FREQ_LOCK) && (freq <= FREQ_LOCK);
  end

  // ---- registers ----------------------------------------------------------------------------------
  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      phase_h  <= HALF;
      freq     <= '0;
      parts_q  <= '0;
      lim_at   <= '0;
      frac_at  <= 1'b0;
      up       <= 1'b0;
      dn       <= 1'b0;
      kp_term  <= '0;
      ki_term  <= '0;
      h3_q     <= '0;
      dl_up    <= 1'b0;
      dl_dn    <= 1'b0;
      dlev_sat <= 1'b0;
      thr_e    <= 7'd64;
      thr_o    <= 7'd64;
      blk      <= '0;
      n_votes  <= '0;
      bal      <= '0;
      dbal     <= '0;
      locked   <= 1'b0;
      lost     <= 1'b0;
    end else begin
      parts_q <= parts;
      lim_at  <= lim[n_trans];
      frac_at <= frac[n_trans];
      up      <= vote_up;
      dn      <= vote_dn;
      kp_term <= kick ? (PW'($signed(kick_q4)) << (FP - 2)) : vote_up ? kp_step : vote_dn ? kp_neg : '0;
      ki_term <= vote_up ? ki_step : vote_dn ? ki_neg : '0;
      h3_q    <= {h3[3], h3[2], h3[1], h3[0]};
      dl_up   <= !h5[5] && (h5[4:0] != 5'd0) && !hold;
      dl_dn   <= h5[5] && !hold;
      thr_e   <= diff_e[7] ? 7'd0 : diff_e[6:0];
      thr_o   <= diff_o[7] ? 7'd0 : diff_o[6:0];
      if (clear) begin
        phase_h  <= {code_init, 1'b1, {(FP-1){1'b0}}};
        freq     <= '0;
        dlev_sat <= 1'b0;
        blk      <= '0;
        n_votes  <= '0;
        bal      <= '0;
        dbal     <= '0;
        locked   <= 1'b0;
        lost     <= 1'b0;
      end else if (en) begin
        phase_h  <= phase_n;
        freq     <= freq_n;
        if (diff_e[7] || diff_o[7] || dlev == 7'd127) dlev_sat <= 1'b1;
        if (!hold) begin
          blk <= blk + 6'd1;
          if (blk == 6'd63) begin
            locked  <= (n_votes_n >= 7'(LOCK_MIN_VOTES)) && bal_ok && dbal_ok && freq_ok;
            lost    <= (n_votes_n < 7'(LOST_MIN_VOTES)) || !freq_ok || (dlev < DLEV_FLOOR);
            n_votes <= '0;
            bal     <= '0;
            dbal    <= '0;
          end else begin
            n_votes <= n_votes_n;
            bal     <= bal_n;
            dbal    <= dbal_n;
          end
        end
      end
    end

  // ---- phase less its trend ------------------------------------------------------------------------
  // The sum of the proportional steps alone: the phase less the frequency path's trend, which stays
  // within a few codes under a frequency offset, where the code itself turns. Bits 19:6 of the
  // phase, since every Kp step is a multiple of 2^6.
  logic [13:0] dev_acc;
  assign code_dev = dev_acc[13:6];

  always_ff @(posedge ck or negedge rstb)
    if (!rstb)                      dev_acc <= '0;
    else if (dev_zero)              dev_acc <= '0;
    else if (en && !clear)          dev_acc <= dev_acc + kp_term[FP+3:FP-10];

endmodule

`default_nettype wire
