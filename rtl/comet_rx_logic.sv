// comet_rx_logic: the lane's logic. Words from the deserialisers in, codes to the analog blocks out.
//
//   data8/err8 (ck250) -> gearbox_2to1 -> data16/err16 (ck125) -> prbs7_check, offset_cal, cdr_mm
//   cdr_mm's code -> pi_decode (slewed, override) -> isgn, qsgn, w
//   offset_cal's trims and zero codes, cdr_mm's thresholds -> override muxes -> trim_e/o, thr_e/o
//   bringup_seq sequences offset_cal, cdr_mm and prbs7_check; regs holds the settings and status.
//
// Resets: rstb is asynchronous; its release is synchronised to ck250 (two flops), which resets the
// gearbox and its clkdiv2, and then to ck125 (two flops) for the rest. ck125 stays low during reset.
//
// Codes to the analog blocks, register overrides first (regs CTRL bits):
//   trim_e/o : ovr_trim_en ? TRIM register : offset_cal's trims
//   thr_e/o  : ovr_thr_en ? THR register : while calibrating (CAL or offset_cal busy, a cycle late)
//              offset_cal's zero codes, else cdr_mm's thresholds (zero - dLev, saturated)
//   cal      : ovr_cal_en ? CTRL.ovr_cal : offset_cal's cal
//   pi code  : pi_decode's override (PI register) when ovr_pi_en, slewed one step a cycle
`default_nettype none

module comet_rx_logic (
  input  wire         ck250,        // from clkdiv4
  input  wire         rstb,         // asynchronous, active low
  input  wire  [7:0]  data8,        // e.q0, o.q0, e.q1, o.q1, ...: bit 0 earliest
  input  wire  [7:0]  err8,
  output wire         ck125,        // gearbox's divided clock, the register port's clock
  input  wire         psel,
  input  wire         penable,
  input  wire         pwrite,
  input  wire  [3:0]  paddr,
  input  wire  [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic [3:0]  ctle1_code,
  output logic [3:0]  ctle2_code,
  output logic        isgn,
  output logic        qsgn,
  output logic [15:0] w,
  output logic [5:0]  pi_code,      // pi_decode's applied code
  output logic [5:0]  trim_e,
  output logic [5:0]  trim_o,
  output logic [6:0]  thr_e,
  output logic [6:0]  thr_o,
  output logic        cal,
  output logic        ready,
  output logic        fault,
  output logic [2:0]  state,
  output logic [2:0]  fault_cause
);

  // ---- reset release, synchronised to each clock --------------------------------------------------
  logic [1:0] rs250, rs125;
  logic       rstb250, rstb125;

  always_ff @(posedge ck250 or negedge rstb)
    if (!rstb) rs250 <= 2'b00;
    else       rs250 <= {rs250[0], 1'b1};
  assign rstb250 = rs250[1];

  // rs125 is cleared by the port itself, not by rstb250: ck125 has no edge until clkdiv2 leaves
  // reset with rstb250, so its release comes at the same ck125 edges, and no path runs from a
  // ck250 register to a ck125 reset pin (the hold repair padded that net, and the gearbox's resets
  // on it, by 4.5 ns at the slow corner).
  always_ff @(posedge ck125 or negedge rstb)
    if (!rstb) rs125 <= 2'b00;
    else       rs125 <= {rs125[0], 1'b1};
  assign rstb125 = rs125[1];

  // ---- gearbox ------------------------------------------------------------------------------------
  logic [15:0] data16, err16;
  gearbox_2to1 u_gearbox (.ck250(ck250), .rstb(rstb250), .data8(data8), .err8(err8),
                          .ck125(ck125), .data16(data16), .err16(err16));

  // ---- registers ----------------------------------------------------------------------------------
  logic        ovr_pi_en, ovr_trim_en, ovr_thr_en, ovr_cal_en, ovr_cal, prbs_order, prbs_mon;
  logic        prbs_mon_seq;                                  // prbs_mon, once the reseed is done
  logic        recal_req, restart_req;
  logic [5:0]  ovr_pi_code, code_init, ovr_trim_e, ovr_trim_o;
  logic [6:0]  ovr_thr_e, ovr_thr_o, dlev_init;
  logic [15:0] settle_count, to_cal, to_acq, to_track;
  logic [2:0]  kp_sel, ki_sel, dlev_step_sel, relock_max;
  logic [3:0]  settle_words, lock_hold;
  logic [5:0]  pd_bias;
  logic        bias_ovr, trained;

  // ---- status -------------------------------------------------------------------------------------
  logic        cdr_locked, cdr_lost, prbs_locked, prbs_lock_lost, dlev_sat, rail_flag, pi_settled;
  logic [2:0]  relocks;
  logic [1:0]  vote;
  logic [6:0]  dlev;
  logic [31:0] prbs_bits, prbs_errors;

  regs u_regs (
    .ck(ck125), .rstb(rstb125),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready),
    .ovr_pi_en(ovr_pi_en), .ovr_trim_en(ovr_trim_en), .ovr_thr_en(ovr_thr_en),
    .ovr_cal_en(ovr_cal_en), .ovr_cal(ovr_cal), .prbs_order(prbs_order), .prbs_mon(prbs_mon),
    .recal_req(recal_req), .restart_req(restart_req),
    .ctle1_code(ctle1_code), .ctle2_code(ctle2_code), .pd_bias(pd_bias), .bias_ovr(bias_ovr),
    .ovr_pi_code(ovr_pi_code), .code_init(code_init),
    .ovr_trim_e(ovr_trim_e), .ovr_trim_o(ovr_trim_o), .ovr_thr_e(ovr_thr_e), .ovr_thr_o(ovr_thr_o),
    .settle_count(settle_count), .to_cal(to_cal), .to_acq(to_acq), .to_track(to_track),
    .kp_sel(kp_sel), .ki_sel(ki_sel), .dlev_step_sel(dlev_step_sel), .settle_words(settle_words),
    .dlev_init(dlev_init), .relock_max(relock_max), .lock_hold(lock_hold),
    .st_state(state), .st_ready(ready), .st_fault(fault), .st_fault_cause(fault_cause),
    .st_cdr_locked(cdr_locked), .st_prbs_locked(prbs_locked), .st_prbs_lock_lost(prbs_lock_lost),
    .st_dlev_sat(dlev_sat), .st_rail_flag(rail_flag), .st_relocks(relocks),
    .st_pi_code(pi_code), .st_vote(vote), .st_dlev(dlev), .st_pi_settled(pi_settled),
    .st_bits(prbs_bits), .st_errors(prbs_errors), .st_trained(trained));

  // ---- sequencer ----------------------------------------------------------------------------------
  logic cal_start, cal_done, cal_busy, cal_oc;
  logic cdr_clear, cdr_en, prbs_seed;
  logic centred, eye_check, eye_done, eye_ok;

  bringup_seq u_seq (
    .ck(ck125), .rstb(rstb125), .restart(restart_req), .recal(recal_req),
    .settle_count(settle_count), .to_cal(to_cal), .to_acq(to_acq), .to_track(to_track),
    .relock_max(relock_max), .lock_hold(lock_hold),
    .cal_done(cal_done), .cal_rail(rail_flag), .cdr_locked(cdr_locked), .cdr_lost(cdr_lost),
    .dlev_sat(dlev_sat), .prbs_locked(prbs_locked), .prbs_lock_lost(prbs_lock_lost),
    .prbs_mon(prbs_mon_seq), .centred(centred), .eye_done(eye_done), .eye_ok(eye_ok),
    .eye_check(eye_check),
    .state(state), .cal_start(cal_start), .cdr_clear(cdr_clear), .cdr_en(cdr_en),
    .prbs_seed(prbs_seed), .ready(ready), .fault(fault), .fault_cause(fault_cause),
    .relocks(relocks));

  // ---- calibration --------------------------------------------------------------------------------
  logic [5:0] cal_trim_e, cal_trim_o;
  logic [6:0] zero_e, zero_o;

  offset_cal u_cal (
    .ck(ck125), .rstb(rstb125), .start(cal_start), .data16(data16), .err16(err16),
    .settle_words(settle_words), .cal(cal_oc), .trim_e(cal_trim_e), .trim_o(cal_trim_o),
    .zero_e(zero_e), .zero_o(zero_o), .done(cal_done), .busy(cal_busy), .rail_flag(rail_flag));

  // ---- CDR and interpolator -----------------------------------------------------------------------
  logic [5:0] cdr_code, pi_target;
  logic [6:0] cdr_thr_e, cdr_thr_o;
  logic [5:0] loop_bias, code_ofs;
  logic [7:0] code_dev;
  logic       hold, dev_zero, scan, train_reseed, kick;
  logic [7:0] kick_q4;
  logic [6:0] scan_e, scan_o;

  cdr_mm u_cdr (
    .ck(ck125), .rstb(rstb125), .en(cdr_en), .clear(cdr_clear), .data16(data16), .err16(err16),
    .zero_e(zero_e), .zero_o(zero_o), .code_init(code_init), .kp_sel(kp_sel), .ki_sel(ki_sel),
    .dlev_step_sel(dlev_step_sel), .dlev_init(dlev_init), .pd_bias(loop_bias), .hold(hold),
    .dev_zero(dev_zero), .kick(kick), .kick_q4(kick_q4), .cdr_code(cdr_code), .thr_e(cdr_thr_e), .thr_o(cdr_thr_o), .dlev(dlev),
    .dlev_sat(dlev_sat), .vote(vote), .locked(cdr_locked), .lost(cdr_lost), .code_dev(code_dev));

  // ---- training of the lock point -----------------------------------------------------------------
  centre_train u_centre (
    .ck(ck125), .rstb(rstb125), .en(state == 3'd4), .prbs_locked(prbs_locked), .check(eye_check),
    .data16(data16), .err16(err16), .zero_e(zero_e), .zero_o(zero_o), .code_dev(code_dev),
    .ctle_pair({ctle2_code, ctle1_code}), .reg_bias(pd_bias), .bias_ovr(bias_ovr),
    .bias(loop_bias), .hold(hold), .dev_zero(dev_zero), .kick(kick),
    .kick_q4(kick_q4),
    .code_ofs(code_ofs), .scan(scan),
    .scan_e(scan_e), .scan_o(scan_o), .prbs_reseed(train_reseed), .centred(centred),
    .trained(trained), .check_done(eye_done), .check_ok(eye_ok));

  // The training's offset is added a cycle late, beside the loop's own code: the loop's path to
  // pi_decode keeps no adder, and the offset matters only while the loop is held.
  logic       ofs_on;
  logic [5:0] ofs_target;

  always_ff @(posedge ck125 or negedge rstb125)
    if (!rstb125) begin
      ofs_on <= 1'b0; ofs_target <= '0;
    end else begin
      ofs_on <= (code_ofs != 6'd0);
      ofs_target <= cdr_code + code_ofs;
    end

  assign pi_target = ofs_on ? ofs_target : cdr_code;

  pi_decode u_pi (
    .ck(ck125), .rstb(rstb125), .cdr_code(pi_target), .ovr_en(ovr_pi_en), .ovr_code(ovr_pi_code),
    .code(pi_code), .settled(pi_settled), .isgn(isgn), .qsgn(qsgn), .w(w));

  // ---- PRBS7 checker ------------------------------------------------------------------------------
  // It takes every word. Its flags reach the sequencer in TRACK, and in READY only with
  // CTRL.prbs_mon; setting prbs_mon reseeds it.
  // The sequencer sees prbs_mon three cycles late, once the reseed has cleared the checker's flags:
  // a lock_lost left from mission traffic would otherwise read as a loss.
  logic [2:0] prbs_mon_q;
  logic       prbs_seed_any;

  always_ff @(posedge ck125 or negedge rstb125)
    if (!rstb125) prbs_mon_q <= '0;
    else          prbs_mon_q <= {prbs_mon_q[1:0], prbs_mon};

  assign prbs_seed_any = prbs_seed || train_reseed || (prbs_mon && !prbs_mon_q[0]);
  assign prbs_mon_seq = prbs_mon && (&prbs_mon_q);

  /* verilator lint_off PINCONNECTEMPTY */
  prbs7_check u_prbs (
    .ck(ck125), .rstb(rstb125), .din(data16), .en(1'b1), .order(prbs_order), .seed(prbs_seed_any),
    .locked(prbs_locked), .lock_lost(prbs_lock_lost), .hunting(), .bits(prbs_bits),
    .errors(prbs_errors));
  /* verilator lint_on PINCONNECTEMPTY */

  // ---- codes to the analog blocks -----------------------------------------------------------------
  // Registered, a cycle late at CAL's ends, so that the threshold outputs start at registers: the
  // error slicers' codes matter only from offset_cal's seventh step on.
  logic calibrating;
  always_ff @(posedge ck125 or negedge rstb125)
    if (!rstb125) calibrating <= 1'b0;
    else          calibrating <= (state == 3'd2) || cal_busy;      // bringup_seq's CAL

  assign trim_e = ovr_trim_en ? ovr_trim_e : cal_trim_e;
  assign trim_o = ovr_trim_en ? ovr_trim_o : cal_trim_o;
  assign thr_e  = ovr_thr_en ? ovr_thr_e : calibrating ? zero_e : scan ? scan_e : cdr_thr_e;
  assign thr_o  = ovr_thr_en ? ovr_thr_o : calibrating ? zero_o : scan ? scan_o : cdr_thr_o;
  assign cal    = ovr_cal_en ? ovr_cal : cal_oc;

endmodule

`default_nettype wire
