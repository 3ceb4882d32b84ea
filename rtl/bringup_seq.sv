// bringup_seq: the lane's bring-up, RESET -> SETTLE -> CAL -> ACQUIRE -> TRACK -> READY, or FAULT.
//
// One counter, cleared on every change of state, counts ck125 cycles in the state; every step ends
// by its event or by its time-out, both counts from registers:
//   RESET    one cycle after reset or a restart request.
//   SETTLE   32 x settle_count cycles (default 32768: 2^20 cycles, 8.4 ms, for the coupling network,
//            design review R5); a short count by register in simulation. No other exit.
//   CAL      start pulse to offset_cal on entry; its done ends CAL: rail_flag -> FAULT CAUSE_RAIL,
//            else -> ACQUIRE. Time-out 64 x to_cal cycles -> FAULT CAUSE_CAL_TIMEOUT.
//   ACQUIRE  clear pulse to cdr_mm on entry (code_init, dLev from dlev_init, i.e. the zero codes),
//            loop running. "Lock": cdr_mm's locked held for 64 x lock_hold cycles without a break,
//            then an eye check by centre_train; open -> TRACK, shut -> the hold starts again.
//            Time-out 64 x to_acq -> FAULT CAUSE_NO_CDR_LOCK.
//   TRACK    seed pulse to prbs7_check on entry, loop running; centre_train trains the detector
//            bias. Once centred, prbs7_check's locked held for READY_HOLD cycles (64 words, 1024
//            bits) without lock_lost -> READY. Time-out 64 x to_track -> FAULT
//            CAUSE_NO_PRBS_LOCK. TRACK is training: the far end sends PRBS7.
//   READY    ready = 1, loop running, on any traffic.
//   FAULT    fault = 1, fault_cause holds the reason; left only by a recal or restart request.
// Loss of lock: cdr_mm's `lost` (pattern-independent) in TRACK and READY; prbs7_check's lock_lost
// in TRACK once centred (the training's scans make errors on purpose), and in READY only with
// prbs_mon set. A loss returns to ACQUIRE (the CDR cleared and acquired afresh) while the losses
// since the last RESET or recal number at most relock_max; the next one -> FAULT CAUSE_LOCK_LOST.
// Once READY has been reached, a relock goes from ACQUIRE straight back to READY on cdr_mm's lock
// and an open eye check unless prbs_mon is set: mission traffic is not PRBS7, and TRACK would wait
// for it until its time-out. dlev_sat in ACQUIRE, TRACK or READY -> FAULT CAUSE_DLEV_SAT.
// A recal request, in CAL to FAULT, goes back to CAL (and clears the count of losses and the
// trained flag); a restart request, in any state, goes to RESET. Status from the other blocks is
// ignored in the first IGNORE cycles of a state, while they answer the pulse given on entry
// (pipelines of 1 to 2 cycles).
`default_nettype none

module bringup_seq (
  input  wire         ck,              // ck125
  input  wire         rstb,            // asynchronous, active low
  input  wire         restart,         // pulse: to RESET (then SETTLE again)
  input  wire         recal,           // pulse: to CAL (from CAL, ACQUIRE, TRACK, READY, FAULT)
  input  wire  [15:0] settle_count,    // SETTLE lasts 32 x settle_count cycles
  input  wire  [15:0] to_cal,          // time-outs, 64 cycles a unit
  input  wire  [15:0] to_acq,
  input  wire  [15:0] to_track,
  input  wire  [2:0]  relock_max,      // losses of lock allowed before FAULT
  input  wire  [3:0]  lock_hold,       // ACQUIRE: cdr locked held 64 x lock_hold cycles
  input  wire         cal_done,        // offset_cal
  input  wire         cal_rail,        // offset_cal's rail_flag
  input  wire         cdr_locked,      // cdr_mm
  input  wire         cdr_lost,        // cdr_mm
  input  wire         dlev_sat,        // cdr_mm
  input  wire         prbs_locked,     // prbs7_check
  input  wire         prbs_lock_lost,  // prbs7_check
  input  wire         prbs_mon,        // regs: PRBS checking in READY
  input  wire         centred,         // centre_train: training over in TRACK
  input  wire         eye_done,        // centre_train: pulse, the eye check's answer
  input  wire         eye_ok,          // with eye_done: the eye is open
  output logic        eye_check,       // pulse to centre_train, ACQUIRE
  output logic [2:0]  state,
  output logic        cal_start,       // pulse, first cycle of CAL
  output logic        cdr_clear,       // pulse, first cycle of ACQUIRE
  output logic        cdr_en,          // loop runs: ACQUIRE, TRACK, READY
  output logic        prbs_seed,       // pulse, first cycle of TRACK
  output logic        ready,
  output logic        fault,
  output logic [2:0]  fault_cause,
  output logic [2:0]  relocks          // losses of lock since RESET or recal (saturating)
);

  localparam logic [2:0] S_RESET = 3'd0, S_SETTLE = 3'd1, S_CAL = 3'd2, S_ACQUIRE = 3'd3,
                         S_TRACK = 3'd4, S_READY = 3'd5, S_FAULT = 3'd6;
  localparam logic [2:0] CAUSE_NONE = 3'd0, CAUSE_CAL_TIMEOUT = 3'd1, CAUSE_RAIL = 3'd2,
                         CAUSE_NO_CDR_LOCK = 3'd3, CAUSE_NO_PRBS_LOCK = 3'd4,
                         CAUSE_DLEV_SAT = 3'd5, CAUSE_LOCK_LOST = 3'd6;
  localparam int CW = 23;                         // counter: 64 x 65535 < 2^22
  localparam logic [CW-1:0] IGNORE = CW'(4);
  localparam logic [CW-1:0] READY_HOLD = CW'(64);

  logic [CW-1:0] cnt;                             // cycles in the state before this one, saturating
  logic [CW-1:0] cnt1;                            // cycles in the state, this one included
  logic [CW-1:0] held;                            // cycles the awaited lock has held
  logic [2:0]    next;
  logic [2:0]    cause_n;
  logic          lost;
  logic          trained;                         // READY reached since RESET or recal
  logic          checking;                        // ACQUIRE: an eye check is out
  logic          eye_done_q;

  // ---- count limits ----------------------------------------------------------------------------
  // Every comparison of a count with a limit is registered one edge ahead: where the state stays,
  // the count steps by one (or holds at saturation), so `cnt >= M` after the edge is `cnt >= M - 1`
  // before it; where the state changes, the count clears and none of them holds (every M >= 4 here;
  // a limit of 0 is the separate nil flag). The limits are registered from the register port's
  // static values, so a write reaches the comparisons two cycles later.
  // A time-out of v units of 2^k cycles ends where cnt + 1 >= v 2^k, that is cnt >= v 2^k - 1, and
  // is registered as cnt >= v 2^k - 2 an edge before; the lock hold is held >= 64 lock_hold.
  function automatic logic [CW-1:0] less_of(input logic [15:0] v, input int k, input int d);
    logic [15:0] vm1;                             // v 2^k - d = (v - 1) 2^k + 2^k - d, v > 0
    vm1 = v - 16'd1;
    return (CW'(vm1) << k) + CW'((1 << k) - d);
  endfunction

  // a >= b as a tree of (greater, equal) pairs, high half over low: log depth, where `>=` is an
  // adder's carry chain (nine majority gates at the slow corner in one netlist)
  function automatic logic at_least(input logic [CW-1:0] a, input logic [CW-1:0] b);
    logic [CW-1:0] g, e;
    g = a & ~b;
    e = ~(a ^ b);
    for (int n = CW; n > 1; n = (n + 1) / 2)
      for (int k = 0; 2 * k < n; k++)
        if (2 * k + 1 < n) begin
          g[k] = g[2*k+1] | (e[2*k+1] & g[2*k]);
          e[k] = e[2*k+1] & e[2*k];
        end else begin
          g[k] = g[2*k];
          e[k] = e[2*k];
        end
    return g[0] | e[0];
  endfunction

  logic [CW-1:0] lim_settle, lim_cal, lim_acq, lim_track;   // time-outs less two
  logic [CW-1:0] lim_hold;                                  // 64 x lock_hold less one
  logic          nil_settle, nil_cal, nil_acq, nil_track;   // v = 0: reached at once
  logic          nil_hold;

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin                              // no state reads them in RESET
      lim_settle <= '0; lim_cal <= '0; lim_acq <= '0; lim_track <= '0; lim_hold <= '0;
      nil_settle <= 1'b0; nil_cal <= 1'b0; nil_acq <= 1'b0; nil_track <= 1'b0; nil_hold <= 1'b0;
    end else begin
      lim_settle <= less_of(settle_count, 5, 2);       nil_settle <= (settle_count == 16'd0);
      lim_cal    <= less_of(to_cal, 6, 2);             nil_cal    <= (to_cal == 16'd0);
      lim_acq    <= less_of(to_acq, 6, 2);             nil_acq    <= (to_acq == 16'd0);
      lim_track  <= less_of(to_track, 6, 2);           nil_track  <= (to_track == 16'd0);
      lim_hold   <= less_of({12'd0, lock_hold}, 6, 1); nil_hold   <= (lock_hold == 4'd0);
    end

  logic stay;                                     // the state and its counts go on at this edge
  logic bump;                                     // the awaited lock holds: held steps
  logic past_ignore;                              // cnt >= IGNORE
  logic end_settle, end_cal, end_acq, end_track;  // cnt >= time-out
  logic hold_acq, hold_track;                     // held >= 64 x lock_hold, held >= READY_HOLD

  assign cnt1 = (cnt == '1) ? cnt : cnt + 1'b1;
  // the training's scan makes PRBS errors on purpose: TRACK reads the checker once centred
  assign lost = past_ignore &&
                (cdr_lost || (prbs_lock_lost && ((state == S_TRACK) ? centred : prbs_mon)));
  assign stay = (next == state) && !recal && !restart;
  // the awaited lock: cdr_mm's in ACQUIRE, prbs7_check's (without lock_lost) in TRACK
  assign bump = stay && past_ignore && ((state == S_ACQUIRE && cdr_locked) ||
                                        (state == S_TRACK && centred && prbs_locked &&
                                         !prbs_lock_lost));

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      past_ignore <= 1'b0;
      end_settle  <= 1'b0; end_cal  <= 1'b0; end_acq  <= 1'b0; end_track <= 1'b0;
      hold_acq    <= 1'b0; hold_track <= 1'b0;
    end else begin
      past_ignore <= stay && (cnt >= IGNORE - 1'b1);
      hold_track  <= bump && (held >= READY_HOLD - 1'b1);

      // only the state's own limits are compared: each is read in its state alone, and a
      // simulator then walks one tree a cycle instead of five
      end_settle <= 1'b0; end_cal <= 1'b0; end_acq <= 1'b0; end_track <= 1'b0; hold_acq <= 1'b0;
      if (stay)
        case (state)
          S_SETTLE:  end_settle <= at_least(cnt, lim_settle);
          S_CAL:     end_cal    <= at_least(cnt, lim_cal);
          S_ACQUIRE: begin
                       end_acq  <= at_least(cnt, lim_acq);
                       hold_acq <= bump && at_least(held, lim_hold);
                     end
          S_TRACK:   end_track  <= at_least(cnt, lim_track);
          default:   ;
        endcase
    end

  always_comb begin
    next = state;
    cause_n = fault_cause;
    case (state)
      S_RESET:  next = S_SETTLE;
      S_SETTLE: if (nil_settle || end_settle) next = S_CAL;
      S_CAL:
        if (past_ignore && cal_done) begin
          if (cal_rail) begin next = S_FAULT; cause_n = CAUSE_RAIL; end
          else                next = S_ACQUIRE;
        end else if (nil_cal || end_cal) begin
          next = S_FAULT; cause_n = CAUSE_CAL_TIMEOUT;
        end
      S_ACQUIRE:
        if (past_ignore && dlev_sat) begin
          next = S_FAULT; cause_n = CAUSE_DLEV_SAT;
        end else if (checking && eye_done && eye_ok) begin
          next = (trained && !prbs_mon) ? S_READY : S_TRACK;
        end else if (nil_acq || end_acq) begin
          next = S_FAULT; cause_n = CAUSE_NO_CDR_LOCK;
        end
      S_TRACK, S_READY:
        if (past_ignore && dlev_sat) begin
          next = S_FAULT; cause_n = CAUSE_DLEV_SAT;
        end else if (lost) begin
          if (relocks >= relock_max) begin next = S_FAULT; cause_n = CAUSE_LOCK_LOST; end
          else                             next = S_ACQUIRE;
        end else if (state == S_TRACK && hold_track) begin
          next = S_READY;
        end else if (state == S_TRACK && (nil_track || end_track)) begin
          next = S_FAULT; cause_n = CAUSE_NO_PRBS_LOCK;
        end
      S_FAULT:  ;
      default:  next = S_RESET;
    endcase
    if (recal && state >= S_CAL) begin next = S_CAL; cause_n = CAUSE_NONE; end
    if (restart)                 begin next = S_RESET; cause_n = CAUSE_NONE; end
  end

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      state       <= S_RESET;
      fault_cause <= CAUSE_NONE;
      cnt         <= '0;
      held        <= '0;
      relocks     <= '0;
      trained     <= 1'b0;
      cal_start   <= 1'b0;
      cdr_clear   <= 1'b0;
      prbs_seed   <= 1'b0;
      checking    <= 1'b0;
      eye_check   <= 1'b0;
      eye_done_q  <= 1'b0;
    end else begin
      // A lock is an eye check's open answer: a phase slipping through the UI can balance its
      // votes, but not keep the eye open with the votes held. A shut eye starts the hold again.
      eye_done_q <= eye_done;
      eye_check  <= stay && state == S_ACQUIRE && !checking && !eye_check && !eye_done_q &&
                    (nil_hold || hold_acq);
      if (!stay || state != S_ACQUIRE || eye_done) checking <= 1'b0;
      else if (eye_check)                            checking <= 1'b1;
      state       <= next;
      fault_cause <= cause_n;
      cal_start   <= (next == S_CAL) && (next != state || recal);
      cdr_clear   <= (next == S_ACQUIRE) && (next != state);
      prbs_seed   <= (next == S_TRACK) && (next != state);
      cnt  <= stay ? cnt1 : '0;
      held <= (!bump || (eye_done && !eye_ok)) ? '0 : (held == '1) ? held : held + 1'b1;
      if (next == S_RESET || (recal && state >= S_CAL))
        trained <= 1'b0;
      else if (next == S_READY)
        trained <= 1'b1;
      if (next == S_RESET || (recal && state >= S_CAL))
        relocks <= '0;
      else if ((state == S_TRACK || state == S_READY) && next == S_ACQUIRE && relocks != 3'd7)
        relocks <= relocks + 3'd1;
    end

  assign cdr_en = (state == S_ACQUIRE) || (state == S_TRACK) || (state == S_READY);
  assign ready  = (state == S_READY);
  assign fault  = (state == S_FAULT);

endmodule

`default_nettype wire
