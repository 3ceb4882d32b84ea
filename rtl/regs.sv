// regs: the lane's 16 x 16-bit registers on an APB-style port (ck125). The map is in rtl/README.md.
//
// Port: a write takes effect at the ck125 edge where psel, penable and pwrite are 1 (the access
// phase); pready is always 1 (no wait states); prdata is the addressed register while psel = 1,
// else 0, combinational from paddr. Writes to the read-only registers (11 to 15) and to unused
// bits are ignored; unused bits read 0. Bits 8 and 9 of CTRL are commands: writing 1 gives a
// one-cycle pulse (recal, restart); they read 0.
//
// CTLE codes are register defaults, the same at every corner (architecture, "Training"): CTLE1_INIT
// and CTLE2_INIT below are the lead's to change.
`default_nettype none

module regs (
  input  wire         ck,               // ck125
  input  wire         rstb,             // asynchronous, active low
  input  wire         psel,
  input  wire         penable,
  input  wire         pwrite,
  input  wire  [3:0]  paddr,
  input  wire  [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  // 0 CTRL
  output logic        ovr_pi_en,
  output logic        ovr_trim_en,
  output logic        ovr_thr_en,
  output logic        ovr_cal_en,
  output logic        ovr_cal,
  output logic        prbs_order,
  output logic        prbs_mon,         // PRBS checking in READY
  output logic        recal_req,        // pulse
  output logic        restart_req,      // pulse
  // 1 CTLE
  output logic [3:0]  ctle1_code,
  output logic [3:0]  ctle2_code,
  output logic [5:0]  pd_bias,          // signed, 1/32 vote a transition: the untrained default
  output logic        bias_ovr,         // pd_bias always, no training
  // 2 PI
  output logic [5:0]  ovr_pi_code,
  output logic [5:0]  code_init,
  // 3 TRIM, 4 THR
  output logic [5:0]  ovr_trim_e,
  output logic [5:0]  ovr_trim_o,
  output logic [6:0]  ovr_thr_e,
  output logic [6:0]  ovr_thr_o,
  // 5 SETTLE, 6..8 time-outs
  output logic [15:0] settle_count,
  output logic [15:0] to_cal,
  output logic [15:0] to_acq,
  output logic [15:0] to_track,
  // 9 LOOP
  output logic [2:0]  kp_sel,
  output logic [2:0]  ki_sel,
  output logic [2:0]  dlev_step_sel,
  output logic [3:0]  settle_words,
  // 10 SEQ
  output logic [6:0]  dlev_init,
  output logic [2:0]  relock_max,
  output logic [3:0]  lock_hold,
  // status (read only)
  input  wire  [2:0]  st_state,
  input  wire         st_ready,
  input  wire         st_fault,
  input  wire  [2:0]  st_fault_cause,
  input  wire         st_cdr_locked,
  input  wire         st_prbs_locked,
  input  wire         st_prbs_lock_lost,
  input  wire         st_dlev_sat,
  input  wire         st_rail_flag,
  input  wire  [2:0]  st_relocks,
  input  wire  [5:0]  st_pi_code,
  input  wire  [1:0]  st_vote,
  input  wire  [6:0]  st_dlev,
  input  wire         st_pi_settled,
  input  wire  [31:0] st_bits,
  input  wire  [31:0] st_errors,
  input  wire         st_trained        // centre_train: a trained bias at this CTLE pair
);

  localparam logic [3:0] CTLE1_INIT = 4'd12;      // register defaults, every corner
  localparam logic [3:0] CTLE2_INIT = 4'd12;
  localparam logic [5:0] PD_BIAS_INIT = -6'sd8;   // -1/4 vote a transition
  localparam logic [15:0] SETTLE_INIT = 16'd32768;   // x 32: 2^20 ck125 cycles
  localparam logic [15:0] TO_CAL_INIT = 16'd16;      // x 64: 1024 cycles
  localparam logic [15:0] TO_ACQ_INIT = 16'd1024;    // x 64: 65536 cycles
  localparam logic [15:0] TO_TRACK_INIT = 16'd512;   // x 64: 32768 cycles, the training's scan

  localparam logic [3:0] A_CTRL = 4'd0, A_CTLE = 4'd1, A_PI = 4'd2, A_TRIM = 4'd3, A_THR = 4'd4,
                         A_SETTLE = 4'd5, A_TO_CAL = 4'd6, A_TO_ACQ = 4'd7, A_TO_TRACK = 4'd8,
                         A_LOOP = 4'd9, A_SEQ = 4'd10, A_STATUS = 4'd11, A_OBS = 4'd12,
                         A_BITS_HI = 4'd13, A_BITS_LO = 4'd14, A_ERRORS = 4'd15;

  logic wr;
  assign wr = psel && penable && pwrite;
  assign pready = 1'b1;

  always_ff @(posedge ck or negedge rstb)
    if (!rstb) begin
      {prbs_mon, prbs_order, ovr_cal, ovr_cal_en, ovr_thr_en, ovr_trim_en, ovr_pi_en} <= '0;
      recal_req     <= 1'b0;
      restart_req   <= 1'b0;
      ctle1_code    <= CTLE1_INIT;
      ctle2_code    <= CTLE2_INIT;
      pd_bias       <= PD_BIAS_INIT;
      bias_ovr      <= 1'b0;
      ovr_pi_code   <= 6'd0;
      code_init     <= 6'd0;
      ovr_trim_e    <= 6'd32;
      ovr_trim_o    <= 6'd32;
      ovr_thr_e     <= 7'd64;
      ovr_thr_o     <= 7'd64;
      settle_count  <= SETTLE_INIT;
      to_cal        <= TO_CAL_INIT;
      to_acq        <= TO_ACQ_INIT;
      to_track      <= TO_TRACK_INIT;
      kp_sel        <= 3'd0;                      // Kp = 1/8 code
      ki_sel        <= 3'd3;                      // Ki = 2^-11 code a cycle
      dlev_step_sel <= 3'd2;                      // 1/4 code a word
      settle_words  <= 4'd6;
      dlev_init     <= 7'd0;
      relock_max    <= 3'd3;
      lock_hold     <= 4'd4;                      // 256 cycles
    end else begin
      recal_req   <= wr && paddr == A_CTRL && pwdata[8];
      restart_req <= wr && paddr == A_CTRL && pwdata[9];
      if (wr)
        case (paddr)
          A_CTRL:     {prbs_mon, prbs_order, ovr_cal, ovr_cal_en, ovr_thr_en, ovr_trim_en, ovr_pi_en}
                        <= pwdata[6:0];
          A_CTLE:     {bias_ovr, pd_bias, ctle2_code, ctle1_code} <= pwdata[14:0];
          A_PI:       begin ovr_pi_code <= pwdata[5:0]; code_init <= pwdata[13:8]; end
          A_TRIM:     begin ovr_trim_e <= pwdata[5:0]; ovr_trim_o <= pwdata[13:8]; end
          A_THR:      begin ovr_thr_e <= pwdata[6:0]; ovr_thr_o <= pwdata[14:8]; end
          A_SETTLE:   settle_count <= pwdata;
          A_TO_CAL:   to_cal <= pwdata;
          A_TO_ACQ:   to_acq <= pwdata;
          A_TO_TRACK: to_track <= pwdata;
          A_LOOP:     begin kp_sel <= pwdata[2:0]; ki_sel <= pwdata[6:4];
                            dlev_step_sel <= pwdata[10:8]; settle_words <= pwdata[15:12]; end
          A_SEQ:      begin dlev_init <= pwdata[6:0]; relock_max <= pwdata[10:8];
                            lock_hold <= pwdata[15:12]; end
          default:    ;                           // read-only
        endcase
    end

  logic [15:0] rd;
  always_comb begin
    case (paddr)
      A_CTRL:     rd = {9'd0, prbs_mon, prbs_order, ovr_cal, ovr_cal_en, ovr_thr_en, ovr_trim_en,
                        ovr_pi_en};
      A_CTLE:     rd = {st_trained, bias_ovr, pd_bias, ctle2_code, ctle1_code};
      A_PI:       rd = {2'd0, code_init, 2'd0, ovr_pi_code};
      A_TRIM:     rd = {2'd0, ovr_trim_o, 2'd0, ovr_trim_e};
      A_THR:      rd = {1'b0, ovr_thr_o, 1'b0, ovr_thr_e};
      A_SETTLE:   rd = settle_count;
      A_TO_CAL:   rd = to_cal;
      A_TO_ACQ:   rd = to_acq;
      A_TO_TRACK: rd = to_track;
      A_LOOP:     rd = {settle_words, 1'b0, dlev_step_sel, 1'b0, ki_sel, 1'b0, kp_sel};
      A_SEQ:      rd = {lock_hold, 1'b0, relock_max, 1'b0, dlev_init};
      A_STATUS:   rd = {st_relocks, st_rail_flag, st_dlev_sat, st_prbs_lock_lost, st_prbs_locked,
                        st_cdr_locked, st_fault_cause, st_fault, st_ready, st_state};
      A_OBS:      rd = {st_pi_settled, st_dlev, st_vote, st_pi_code};
      A_BITS_HI:  rd = st_bits[31:16];
      A_BITS_LO:  rd = st_bits[15:0];
      A_ERRORS:   rd = (st_errors[31:16] != 16'd0) ? 16'hffff : st_errors[15:0];
      default:    rd = 16'd0;
    endcase
    prdata = psel ? rd : 16'd0;
  end

endmodule

`default_nettype wire
