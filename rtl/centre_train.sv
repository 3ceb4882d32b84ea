// centre_train: trains the CDR's detector bias to the centre of the eye, and checks an eye before lock.
`default_nettype none

module centre_train (
  input  wire               ck,              // ck125
  input  wire               rstb,
  input  wire               en,              // TRACK: the far end sends PRBS7
  input  wire               prbs_locked,
  input  wire               check,           // pulse: one eye check at the loop's own phase
  input  wire        [15:0] data16,
  input  wire        [15:0] err16,
  input  wire        [6:0]  zero_e,
  input  wire        [6:0]  zero_o,
  input  wire signed [7:0]  code_dev,        // cdr_mm, 1/16 code
  input  wire        [7:0]  ctle_pair,       // {ctle2_code, ctle1_code}
  input  wire signed [5:0]  reg_bias,        // register default, 1/32 vote a transition
  input  wire               bias_ovr,
  output logic signed [5:0] bias,            // to cdr_mm
  output logic              hold,            // cdr_mm takes no votes, phase runs on freq
  output logic              dev_zero,        // pulse: code_dev from zero
  output logic              kick,            // pulse: cdr_mm's phase moves by kick_q4
  output logic signed [7:0] kick_q4,         // quarter codes
  output logic signed [5:0] code_ofs,        // added to cdr_mm's code
  output logic              scan,            // error slicers at scan_e, scan_o
  output logic       [6:0]  scan_e,
  output logic       [6:0]  scan_o,
  output logic              prbs_reseed,     // pulse
  output logic              centred,         // TRACK may declare READY
  output logic              trained,         // bias trained at the present CTLE pair
  output logic              check_done,      // pulse
  output logic              check_ok         // with check_done: the eye is open
);

  // ---- sizes ------------------------------------------------------------------------------------
  // The scan slicers sit SCAN_CODES above zero (about 31 mV); a data one under them is a hit.
  // An edge is the first code offset with HITS_MIN hits in COUNT_WORDS words.
  localparam logic [6:0]  SCAN_CODES  = 7'd6;
  localparam logic [7:0]  HITS_MIN    = 8'd8;
  localparam logic [10:0] COUNT_WORDS = 11'd64;
  // A phase slipping through the UI meets about 0.2 hits a word at tt, so an eye check counts
  // 128 words (some 24 hits expected, none at a held lock) and calls 4 a shut eye.
  localparam logic [10:0] CHECK_WORDS = 11'd128;
  localparam logic [7:0]  CHECK_MIN   = 8'd4;
  localparam logic [10:0] WAIT_MAX    = 11'd2047;   // words for the PRBS checker's lock
  localparam logic [10:0] SETTLE      = 11'd256;
  localparam logic [10:0] AVERAGE     = 11'd128;
  localparam logic [10:0] LATENCY     = 11'd12;     // code to pi, lane and gearbox, and back
  localparam logic [10:0] RELEASE     = 11'd32;     // loop runs between two counts
  localparam logic [2:0]  ITER_MAX    = 3'd6;
  localparam logic [5:0]  EDGE_MAX    = 6'd31;
  localparam logic [5:0]  EDGE_GUESS  = 6'd9;       // the first search starts a code inside it
  localparam logic [7:0]  KICK_MIN    = 8'd4;       // quarter codes: a lock a code off is moved

  typedef enum logic [4:0] {
    IDLE, WAIT_LOCK, SETTLING, AVERAGING, HOLDING, SLEWING, COUNTING, RETURNING, RUNNING,
    SUM, SCALE, MAGNITUDE, HALVE, JUDGE, FINAL_SETTLE, RESEED, DONE, CHECK_SLEW, CHECK_COUNT, CHECK_FLUSH
  } state_t;

  state_t             state;
  logic       [10:0]  timer;
  logic       [10:0]  wait_n;                    // words before a count starts
  logic       [2:0]   iter;
  logic               right;                     // side under search
  logic               inward;                    // stepping towards the lock point
  logic               first;                     // the side's first count
  logic               side_done;                 // the side's edge is found
  logic signed [7:0]  dev_now;                   // code_dev at this count's hold
  logic       [5:0]   k;                         // code offset of this count
  logic       [5:0]   edge_l, edge_r;
  logic signed [7:0]  dev_l, dev_r;              // code_dev while each side was searched
  logic signed [14:0] dev_sum;                   // AVERAGE words of code_dev
  logic       [7:0]   hits;
  logic       [4:0]   word_hits;
  logic signed [10:0] part_a, part_b;            // the error's two halves
  logic signed [11:0] err32;                     // centre less mean phase, 1/32 code
  logic signed [7:0]  err_q;                     // the same, quarter codes
  logic       [7:0]   abs_err, abs_best;
  logic               err_neg;
  logic       [2:0]   step;                      // bias units, at most 4
  logic signed [5:0]  best_bias, try_bias, trained_bias;
  logic       [7:0]   trained_pair;
  logic               trained_valid;

  // ---- hits of one word, registered -------------------------------------------------------------
  logic [15:0] d_q, e_q, word_ones;
  logic [4:0]  ones_count;
  assign word_ones = d_q & ~e_q;

  always_comb begin
    ones_count = '0;
    for (int i = 0; i < 16; i++) ones_count = ones_count + 5'(word_ones[i]);
  end

  logic hit, shut;
  assign hit  = (hits >= HITS_MIN);
  assign shut = (hits >= CHECK_MIN);

  // ---- bias to the loop --------------------------------------------------------------------------
  logic training;
  assign training = (state != IDLE) && (state != DONE) && (state != WAIT_LOCK) &&
                    (state != CHECK_SLEW) && (state != CHECK_COUNT) && (state != CHECK_FLUSH);
  // registered: the loop's limit table and the status register start at flops
  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      trained <= 1'b0;
      bias <= '0;
    end else begin
      trained <= trained_valid && (trained_pair == ctle_pair);
      if (bias_ovr)      bias <= reg_bias;
      else if (training) bias <= try_bias;
      else if (trained)  bias <= trained_bias;
      else               bias <= reg_bias;
    end

  // ---- scan thresholds ---------------------------------------------------------------------------
  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      scan_e <= '0; scan_o <= '0; d_q <= '0; e_q <= '0; word_hits <= '0;
    end else begin
      scan_e <= (zero_e > SCAN_CODES) ? zero_e - SCAN_CODES : 7'd0;
      scan_o <= (zero_o > SCAN_CODES) ? zero_o - SCAN_CODES : 7'd0;
      d_q <= data16;
      e_q <= err16;
      word_hits <= ones_count;
    end

  // ---- the next bias -----------------------------------------------------------------------------
  // Half the error in quarter codes, rounded away from zero, at most 4: a bias unit moves the lock
  // point by about half a code, and a larger bias locks earlier.
  logic signed [6:0] next_bias;
  assign next_bias = err_neg ? 7'(try_bias) + 7'(step) : 7'(try_bias) - 7'(step);

  // ---- sequence ----------------------------------------------------------------------------------
  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      state <= IDLE; timer <= '0; wait_n <= '0; iter <= '0; right <= 1'b0; inward <= 1'b0;
      first <= 1'b0; side_done <= 1'b0; dev_now <= '0; k <= '0; edge_l <= 6'd1; edge_r <= 6'd1; dev_l <= '0; dev_r <= '0;
      dev_sum <= '0; hits <= '0; part_a <= '0; part_b <= '0; err32 <= '0; err_q <= '0;
      abs_err <= '0; abs_best <= '0; err_neg <= 1'b0; step <= '0; best_bias <= '0; try_bias <= '0;
      kick <= 1'b0; kick_q4 <= '0;
      trained_bias <= '0; trained_pair <= '0; trained_valid <= 1'b0;
      hold <= 1'b0; dev_zero <= 1'b0; code_ofs <= '0; scan <= 1'b0; prbs_reseed <= 1'b0;
      centred <= 1'b0; check_done <= 1'b0; check_ok <= 1'b0;
    end else begin
      dev_zero <= 1'b0;
      kick <= 1'b0;
      prbs_reseed <= 1'b0;
      check_done <= 1'b0;
      timer <= timer + 11'd1;

      case (state)
        IDLE: begin
          hold <= 1'b0; scan <= 1'b0; code_ofs <= '0; timer <= '0;
          if (en) begin
            if (bias_ovr) begin
              centred <= 1'b1;
              state <= DONE;
            end else begin
              try_bias <= bias;
              state <= WAIT_LOCK;
            end
          end else if (check) begin
            hold <= 1'b1; scan <= 1'b1; hits <= '0;
            state <= CHECK_SLEW;
          end
        end

        // no PRBS7: the register's bias, flag clear
        WAIT_LOCK:
          if (prbs_locked && timer >= 11'd4) begin
            iter <= '0; abs_best <= 8'd255; edge_l <= EDGE_GUESS; edge_r <= EDGE_GUESS; timer <= '0;
            state <= SETTLING;
          end else if (timer == WAIT_MAX) begin
            trained_valid <= 1'b0;
            centred <= 1'b1;
            state <= DONE;
          end

        SETTLING:
          if (timer == SETTLE) begin
            dev_zero <= 1'b1; dev_sum <= '0; timer <= '0;
            state <= AVERAGING;
          end

        // code_dev is zero from the second cycle after dev_zero
        AVERAGING: begin
          if (timer >= 11'd3) dev_sum <= dev_sum + 15'(code_dev);
          if (timer == AVERAGE + 11'd2) begin
            right <= 1'b0; side_done <= 1'b0; first <= 1'b1; inward <= 1'b0;
            k <= (edge_l > 6'd2) ? edge_l - 6'd1 : 6'd1;
            hold <= 1'b1; timer <= '0;
            state <= HOLDING;
          end
        end

        // Each count holds the loop only for itself: the held phase runs on the frequency register,
        // whose error drifts it from the data, so a hold is kept to one offset's slew and count.
        HOLDING:
          if (timer == 11'd4) begin
            dev_now <= code_dev;
            code_ofs <= right ? k : -k;
            wait_n <= LATENCY + 11'(k);
            scan <= 1'b1; timer <= '0;
            state <= SLEWING;
          end

        // the code slews and the scanned words come back
        SLEWING:
          if (timer == wait_n) begin
            hits <= '0; timer <= '0;
            state <= COUNTING;
          end

        COUNTING: begin
          if (!hit) hits <= hits + 8'(word_hits);
          if (timer == COUNT_WORDS) begin
            timer <= '0; first <= 1'b0;
            code_ofs <= '0; scan <= 1'b0; wait_n <= LATENCY + 11'(k);
            state <= RETURNING;
            if (first && hit && k > 6'd1) begin
              inward <= 1'b1;
              k <= k - 6'd1;
            end else if (inward && hit && k > 6'd1) begin
              k <= k - 6'd1;
            end else if (inward || hit || k == EDGE_MAX) begin
              side_done <= 1'b1;
              if (right) begin edge_r <= (inward && !hit) ? k + 6'd1 : k; dev_r <= dev_now; end
              else       begin edge_l <= (inward && !hit) ? k + 6'd1 : k; dev_l <= dev_now; end
            end else begin
              k <= k + 6'd1;
            end
          end
        end

        // the code slews back and the scan's words leave the loop's pipeline before it votes again
        RETURNING:
          if (timer == wait_n) begin
            hold <= 1'b0; timer <= '0;
            state <= RUNNING;
          end

        RUNNING:
          if (timer == RELEASE) begin
            timer <= '0;
            if (!side_done) begin
              hold <= 1'b1;
              state <= HOLDING;
            end else if (!right) begin
              right <= 1'b1; side_done <= 1'b0; first <= 1'b1; inward <= 1'b0;
              k <= (edge_r > 6'd2) ? edge_r - 6'd1 : 6'd1;
              hold <= 1'b1;
              state <= HOLDING;
            end else begin
              part_a <= 11'(dev_l) + 11'(dev_r);
              part_b <= (11'(signed'({1'b0, edge_r}) - signed'({1'b0, edge_l})) <<< 4) -
                        11'(dev_sum >>> 6);
              state <= SUM;
            end
          end

        // err32 = dev_l + dev_r + 16 (edge_r - edge_l) - dev_sum / 64, in 1/32 code
        SUM: begin
          err32 <= 12'(part_a) + 12'(part_b);
          state <= SCALE;
        end

        SCALE: begin
          err_q <= 8'(err32 >>> 3);
          state <= MAGNITUDE;
        end

        MAGNITUDE: begin
          abs_err <= err_q[7] ? 8'(-err_q) : 8'(err_q);
          err_neg <= err_q[7];
          state <= HALVE;
        end

        HALVE: begin
          step <= (abs_err > 8'd7) ? 3'd4 : 3'((abs_err + 8'd1) >> 1);
          state <= JUDGE;
        end

        // The first search walks furthest while the loop is held, and the phase drifts with the
        // integral path's noise meanwhile: it only steps the bias, and later searches decide.
        // A lock more than a code off the centre is moved there at once: a loop that acquired a
        // false lock, or the other of two balance points of a flat pulse, is then put in the
        // centre's basin, and the bias keeps it there.
        JUDGE: begin
          timer <= '0;
          if (abs_err > KICK_MIN) begin
            kick <= 1'b1;
            kick_q4 <= err_q;
          end
          if (iter != 3'd0 && abs_err < abs_best) begin
            abs_best <= abs_err; best_bias <= try_bias;
          end
          if ((iter != 3'd0 && abs_err <= 8'd2) || iter == ITER_MAX - 3'd1) begin
            trained_pair <= ctle_pair; trained_valid <= 1'b1;
            if (iter != 3'd0 && abs_err < abs_best) begin
              trained_bias <= try_bias;
              state <= RESEED;
            end else begin
              trained_bias <= best_bias; try_bias <= best_bias;
              state <= FINAL_SETTLE;
            end
          end else begin
            try_bias <= (next_bias > 7'sd31) ? 6'sd31 : (next_bias < -7'sd32) ? -6'sd32
                                                                               : 6'(next_bias);
            iter <= iter + 3'd1;
            state <= SETTLING;
          end
        end

        FINAL_SETTLE:
          if (timer == SETTLE) begin
            timer <= '0;
            state <= RESEED;
          end

        RESEED: begin
          if (timer == 11'd0) prbs_reseed <= 1'b1;
          if (timer == 11'd4) begin
            centred <= 1'b1;
            state <= DONE;
          end
        end

        DONE: if (!en) begin centred <= 1'b0; state <= IDLE; end

        // an eye check at offset zero: LATENCY words, then CHECK_WORDS words
        CHECK_SLEW:
          if (timer == LATENCY) begin
            hits <= '0; timer <= '0;
            state <= CHECK_COUNT;
          end

        CHECK_COUNT: begin
          if (!shut) hits <= hits + 8'(word_hits);
          if (timer == CHECK_WORDS) begin
            check_done <= 1'b1; check_ok <= !shut;
            scan <= 1'b0; timer <= '0;
            state <= CHECK_FLUSH;
          end
        end

        CHECK_FLUSH: if (timer == LATENCY) begin hold <= 1'b0; state <= IDLE; end

        default: state <= IDLE;
      endcase

      if (!en && training) begin
        hold <= 1'b0; scan <= 1'b0; code_ofs <= '0; centred <= 1'b0;
        state <= IDLE;
      end
      if (!en && state == WAIT_LOCK) state <= IDLE;
    end

endmodule

`default_nettype wire
