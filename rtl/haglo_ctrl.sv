// HAGLO control logic
`timescale 1ns / 1ps

module haglo_ctrl #(
  parameter int unsigned BIAS_CYC     = 512,   // bias start-up, 8.2 us
  parameter int unsigned CLASS_CYC    = 32,    // win_comp on vptat, 0.5 us
  parameter int unsigned PRESET_CYC   = 48,    // the class's tap: 0.77 us (538 ns at ss, 1.14 V, -40 C)
  parameter int unsigned SETTLE_CYC   = 32,    // band switch, 0.5 us
  parameter int unsigned ACQ_MIN_CYC  = 128,   // FLL on at least 2 us
  parameter int unsigned ACQ_MAX_CYC  = 4096,  // then counts until one is on target, 65 us at most
  parameter int unsigned WATCH_CYC    = 1024,  // no act for 4096 reference cycles
  parameter int unsigned REPEAT_CYC   = 1024,  // two act within this in LOCKED start a relock
  parameter int unsigned PUMP_CYC     = 4,     // 64 ns from VCO on to pump on
  parameter int unsigned GEAR_CYC     = 32,    // 0.5 us geared after wake
  parameter int unsigned RETRIES      = 4,     // failed lock checks of an acquisition or relock before LOST
  parameter int unsigned TARGET_LONG  = 1024,  // clk_cnt edges at 16 x in 1024 clk_log
  parameter int unsigned TARGET_SHORT = 256,   // clk_cnt edges at 16 x in 256 clk_log
  parameter int unsigned FINE_COLD    = 14,    // fine start code of each class: room both ways
  parameter int unsigned FINE_MID     = 14,    //   over the class's span of temperature
  parameter int unsigned FINE_HOT     = 6,
  parameter logic [4:0]  WIN_MIN      = 5'd9,  // reset code window, the bands for 3.9..4.1 GHz
  parameter logic [4:0]  WIN_MAX      = 5'd20  //   over corners and temperature
) (
  input  logic        clk_log,
  input  logic        rst_n,
  input  logic        clk_cnt,
  // asynchronous analog inputs
  input  logic        lo,
  input  logic        hi,
  input  logic        act,
  // register bus
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  // analog controls
  output logic [4:0]  cb,
  output logic [14:0] fb,
  output logic        iso,
  output logic        preset,
  output logic        psel0,
  output logic        psel1,
  output logic        tsel,
  output logic        gear,
  output logic        fll_en,
  output logic        act_clr,
  output logic        div_rstn,
  output logic        cnt_rstn,
  output logic        log_rstn,
  output logic        en,
  output logic        pd,
  // status pins
  output logic        locked,
  output logic        band_fail,
  output logic        lost,
  output logic        fine_exhausted,
  output logic        standby
);

  typedef enum logic [3:0] {
    RESET       = 4'd0,
    BIAS_WAIT   = 4'd1,
    TEMP_CLASS  = 4'd2,
    BAND_SEARCH = 4'd3,
    ACQUIRE     = 4'd4,
    REPHASE     = 4'd5,
    LOCK_CHECK  = 4'd6,
    LOCKED      = 4'd7,
    STANDBY     = 4'd8,
    WAKE        = 4'd9,
    BAND_FAIL   = 4'd10,
    LOST        = 4'd11
  } state_t;

  // temperature classes
  localparam logic [1:0] COLD = 2'd0;
  localparam logic [1:0] MID  = 2'd1;
  localparam logic [1:0] HOT  = 2'd2;

  // band search steps
  localparam logic [1:0] B_SAR   = 2'd0;  // five SAR steps on cb
  localparam logic [1:0] B_FOUND = 2'd1;  // count at the code found
  localparam logic [1:0] B_NEIGH = 2'd2;  // count at its neighbour

  // re-phase steps, counted down
  localparam logic [12:0] RP_START   = 13'd8;   // div_rstn low for 8, 7, 6, 5
  localparam logic [12:0] RP_RELEASE = 13'd4;   // released; first paired edges within 2 cycles
  localparam logic [12:0] RP_CLEAR   = 13'd2;   // act_clr, then act ignored at 1 and 0

  logic        rst_log_n;
  logic        lo_s, hi_s, act_s;

  // clk_log gated in STANDBY
  logic        clk_run, gclk_log;

  // register block
  logic        run, stby, restart, track, ovr, fe_clear;
  logic [4:0]  cb_ovr, win_min, win_max;
  logic [3:0]  fine_ovr;
  logic [7:0]  band_tol, spacing;

  // counter
  logic        cnt_start, cnt_long, cnt_busy, cnt_done, cnt_valid;
  logic [11:0] cnt_val;

  // drift
  logic        drift_en, step_out, step_in, exhaust, drift_busy;

  // sequencer registers
  state_t      state, state_d;
  logic [12:0] tmr, tmr_d;
  logic [2:0]  sar_bit, sar_bit_d;
  logic [1:0]  bstep, bstep_d;
  logic [4:0]  cb_found, cb_found_d;  // code the SAR found
  logic [11:0] n_found, n_found_d;    // and its count
  logic        v_found, v_found_d;
  logic        waiting, waiting_d;      // a count of this state is pending
  logic [4:0]  cb_r, cb_d;
  logic [3:0]  fine, fine_d;
  logic [1:0]  tclass, tclass_d;
  logic [2:0]  retry, retry_d;
  logic [7:0]  relocks, relocks_d;    // relocks since RESET, held at 255
  logic [1:0]  good, good_d;          // good counts in LOCK_CHECK
  logic [1:0]  blank, blank_d;        // act ignored after a clear
  logic [10:0] recent, recent_d;      // time since the last act in LOCKED
  logic        woke, woke_d;          // WAKE: pump on, geared
  logic        parked, parked_d;      // STANDBY: VCO and pumps off
  logic        bf, bf_d;
  logic        fe, fe_d;

  // registered outputs
  logic        iso_d, preset_d, tsel_d, gear_d, fll_en_d, act_clr_d, div_rstn_d, cnt_rstn_d;
  logic        en_d, pd_d;
  logic [1:0]  psel_d;
  logic        locked_d, lost_d, standby_d;

  // helpers
  logic        act_ev, count_ok_lock, count_ok_track;
  logic [11:0] err_long, err_short, err_found;
  logic        step_up, step_dn, back;
  logic [4:0]  keep_cb;
  logic [11:0] keep_err;
  logic        keep_ok;

  haglo_reset_sync u_rst_log (.clk(clk_log), .rst_n(rst_n), .rst_sync_n(rst_log_n));

  // lo, hi and act are asynchronous
  haglo_sync2 #(.WIDTH(1)) u_sync_lo  (.clk(clk_log), .rst_n(rst_log_n), .d(lo),  .q(lo_s));
  haglo_sync2 #(.WIDTH(1)) u_sync_hi  (.clk(clk_log), .rst_n(rst_log_n), .d(hi),  .q(hi_s));
  haglo_sync2 #(.WIDTH(1)) u_sync_act (.clk(clk_log), .rst_n(rst_log_n), .d(act), .q(act_s));

  haglo_regs #(.WIN_MIN_DEFAULT(WIN_MIN), .WIN_MAX_DEFAULT(WIN_MAX)) u_regs (
    .clk(clk_log), .rst_n(rst_log_n),
    .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
    .run(run), .stby(stby), .restart(restart), .track(track), .ovr(ovr),
    .cb_ovr(cb_ovr), .fine_ovr(fine_ovr), .win_min(win_min), .win_max(win_max),
    .band_tol(band_tol), .spacing(spacing), .fe_clear(fe_clear),
    .locked(locked), .band_fail(band_fail), .lost(lost), .fine_exhausted(fine_exhausted),
    .standby(standby), .tclass(tclass), .state(state), .cb(cb_r), .fine(fine), .count(cnt_val),
    .relocks(relocks)
  );

  // each window as long in clk_log cycles as its target count: at 16x clk_cnt runs at clk_log's rate
  haglo_count #(.LONG_CYC(TARGET_LONG), .SHORT_CYC(TARGET_SHORT)) u_count (
    .clk_log(gclk_log), .rst_log_n(rst_log_n), .clk_cnt(clk_cnt), .rst_n(rst_n),
    .start(cnt_start), .long_win(cnt_long), .busy(cnt_busy), .done(cnt_done),
    .valid(cnt_valid), .count(cnt_val)
  );

  assign drift_en = (state == LOCKED) && track;

  haglo_drift u_drift (
    .clk(gclk_log), .rst_n(rst_log_n), .enable(drift_en), .lo_s(lo_s), .hi_s(hi_s),
    .fine(fine), .spacing(spacing), .step_out(step_out), .step_in(step_in), .exhaust(exhaust),
    .busy(drift_busy)
  );

  // the clock stops when STANDBY has parked and nothing on it can move: no bus event, the timer
  // out, no count, spacing or act window running, act blanked out; the reset synchronisers,
  // the input synchronisers, the registers, state and parked stay on clk_log
  assign clk_run = !((state == STANDBY) && parked && stby && run && !restart && !fe_clear &&
                     (tmr == '0) && !act_s && (blank == '0) && (recent == '0) && !cnt_busy &&
                     !drift_busy);

  haglo_clkgate u_cg (.clk(clk_log), .en(clk_run), .gclk(gclk_log));

  // count errors against the targets
  always_comb begin
    err_long  = (cnt_val > 12'(TARGET_LONG))  ? cnt_val - 12'(TARGET_LONG)  : 12'(TARGET_LONG)  - cnt_val;
    err_short = (cnt_val > 12'(TARGET_SHORT)) ? cnt_val - 12'(TARGET_SHORT) : 12'(TARGET_SHORT) - cnt_val;
    err_found = (n_found > 12'(TARGET_LONG))  ? n_found - 12'(TARGET_LONG)  : 12'(TARGET_LONG)  - n_found;
    count_ok_lock  = cnt_valid && (err_short <= 12'd1);
    count_ok_track = cnt_valid && (err_short <= 12'd2);
  end

  // band choice by the sign of the count at the code found: cold keeps a band at least one count
  // below target, hot one at least one above, mid the smaller error of the code and its
  // neighbour across the target; more counts than target -> one code up (more capacitance)
  always_comb begin
    step_up = cnt_valid && (cb_r != 5'd31) &&
              (((tclass == COLD) && (cnt_val >= 12'(TARGET_LONG))) ||
               ((tclass == MID)  && (cnt_val >  12'(TARGET_LONG))));
    step_dn = cnt_valid && (cb_r != 5'd0) &&
              (((tclass == HOT)  && (cnt_val <= 12'(TARGET_LONG))) ||
               ((tclass == MID)  && (cnt_val <  12'(TARGET_LONG))));
    // at the neighbour, mid goes back when the code found was closer (a tie keeps it)
    back     = (bstep == B_NEIGH) && (tclass == MID) && !(cnt_valid && (err_long < err_found));
    keep_cb  = back ? cb_found : cb_r;
    keep_err = back ? err_found : err_long;
    keep_ok  = (back ? v_found : cnt_valid) && (keep_err <= 12'(band_tol)) &&
               (keep_cb >= win_min) && (keep_cb <= win_max);
  end

  // act: a new event once the last clear has passed the synchroniser
  assign act_ev = act_s && (blank == '0);

  // sequencer
  always_comb begin
    state_d    = state;
    tmr_d      = (tmr != '0) ? tmr - 13'd1 : '0;
    sar_bit_d  = sar_bit;
    bstep_d    = bstep;
    cb_found_d = cb_found;
    n_found_d  = n_found;
    v_found_d  = v_found;
    waiting_d  = waiting;
    cb_d       = cb_r;
    fine_d     = fine;
    tclass_d   = tclass;
    retry_d    = retry;
    relocks_d  = relocks;
    good_d     = good;
    blank_d    = (blank != '0) ? blank - 2'd1 : '0;
    recent_d   = (recent != '0) ? recent - 11'd1 : '0;
    woke_d     = woke;
    parked_d   = parked;
    bf_d       = bf;
    fe_d       = (fe || exhaust) && !fe_clear;
    cnt_start  = 1'b0;
    cnt_long   = 1'b0;

    case (state)
      RESET: begin
        bf_d      = 1'b0;
        fe_d      = 1'b0;
        relocks_d = '0;
        cb_d      = 5'd16;
        fine_d    = 4'd7;
        if (run) begin
          state_d = BIAS_WAIT;
          tmr_d   = 13'(BIAS_CYC - 1);
        end
      end

      BIAS_WAIT: begin
        if (tmr == '0) begin
          state_d = TEMP_CLASS;
          tmr_d   = 13'(CLASS_CYC - 1);
        end
      end

      // tsel high: lo = vptat below its low threshold (cold), hi = above its high one (hot)
      TEMP_CLASS: begin
        if (tmr == '0) begin
          if (lo_s && !hi_s)      tclass_d = COLD;
          else if (hi_s && !lo_s) tclass_d = HOT;
          else                    tclass_d = MID;
          case (tclass_d)
            COLD:    fine_d = 4'(FINE_COLD);
            HOT:     fine_d = 4'(FINE_HOT);
            default: fine_d = 4'(FINE_MID);
          endcase
          if (ovr) begin
            cb_d   = cb_ovr;
            fine_d = fine_ovr;
          end else begin
            cb_d = 5'b10000;
          end
          state_d   = BAND_SEARCH;
          tmr_d     = 13'(PRESET_CYC - 1);
          sar_bit_d = 3'd4;
          bstep_d   = B_SAR;
          waiting_d = 1'b0;
        end
      end

      // SAR on cb from the MSB, count > target keeps the bit (more capacitance); then the count
      // at the code found, one more at a neighbour if the class asks, and the end checks
      BAND_SEARCH: begin
        if (!waiting) begin
          if (tmr == '0 && !cnt_busy) begin
            if (ovr) begin
              state_d = ACQUIRE;
              tmr_d   = 13'(ACQ_MAX_CYC - 1);
              retry_d = '0;
            end else begin
              cnt_start = 1'b1;
              cnt_long  = 1'b1;
              waiting_d = 1'b1;
            end
          end
        end else if (cnt_done) begin
          waiting_d = 1'b0;
          tmr_d     = 13'(SETTLE_CYC - 1);
          if (bstep == B_SAR) begin
            cb_d[sar_bit] = cnt_valid && (cnt_val > 12'(TARGET_LONG));
            if (sar_bit == 3'd0) begin
              bstep_d = B_FOUND;
            end else begin
              sar_bit_d         = sar_bit - 3'd1;
              cb_d[sar_bit - 1] = 1'b1;
            end
          end else if (bstep == B_FOUND && (step_up || step_dn)) begin
            cb_found_d = cb_r;
            n_found_d  = cnt_val;
            v_found_d  = cnt_valid;
            cb_d       = step_up ? cb_r + 5'd1 : cb_r - 5'd1;
            bstep_d    = B_NEIGH;
          end else begin
            cb_d = keep_cb;
            if (keep_ok) begin
              state_d = ACQUIRE;
              tmr_d   = 13'(ACQ_MAX_CYC - 1);
              retry_d = '0;
            end else begin
              state_d = BAND_FAIL;
              bf_d    = 1'b1;
            end
          end
        end
      end

      // FLL on until a count is on target; act means nothing yet, the /8 is not re-phased; also
      // the first step of a relock from LOCKED
      ACQUIRE: begin
        logic go;
        go = (tmr == '0);
        if (!waiting) begin
          if (tmr <= 13'(ACQ_MAX_CYC - ACQ_MIN_CYC) && !cnt_busy) begin
            cnt_start = 1'b1;
            waiting_d = 1'b1;
          end
        end else if (cnt_done) begin
          waiting_d = 1'b0;
          if (count_ok_lock) go = 1'b1;
        end
        if (go) begin
          state_d   = REPHASE;
          tmr_d     = RP_START;
          waiting_d = 1'b0;
        end
      end

      // /8 held and released on a reference edge, act cleared after the first paired edges
      REPHASE: begin
        if (tmr == '0) begin
          state_d   = LOCK_CHECK;
          tmr_d     = 13'(WATCH_CYC - 1);
          good_d    = '0;
          waiting_d = 1'b0;
          blank_d   = '0;
        end
      end

      // two good counts and no act over the watch, FLL current off
      LOCK_CHECK: begin
        logic fail;
        fail = 1'b0;
        if (act_ev) fail = 1'b1;
        if (!waiting) begin
          if (good != 2'd2 && !cnt_busy) begin
            cnt_start = 1'b1;
            waiting_d = 1'b1;
          end
        end else if (cnt_done) begin
          waiting_d = 1'b0;
          if (count_ok_lock) good_d = good + 2'd1;
          else               fail   = 1'b1;
        end
        if (fail) begin
          blank_d = 2'd3;
          if (retry == 3'(RETRIES - 1)) begin
            state_d = LOST;
          end else begin
            retry_d   = retry + 3'd1;
            state_d   = ACQUIRE;
            tmr_d     = 13'(ACQ_MAX_CYC - 1);
            waiting_d = 1'b0;
          end
        end else if (tmr == '0 && good == 2'd2) begin
          state_d  = LOCKED;
          retry_d  = '0;
          recent_d = '0;
          waiting_d = 1'b0;
        end
      end

      // loss of lock by count; a repeated act with the count still within 2 means slips walked
      // the /8's edge past the helper's dead zone: a relock, the helper's frequency pull and a
      // re-phase and watch as after an acquisition, counted in RELOCKS; drift tracking on the
      // fine bank
      LOCKED: begin
        if (step_out) fine_d = fine - 4'd1;
        if (step_in)  fine_d = fine + 4'd1;
        if (!waiting) begin
          if (!cnt_busy) begin
            cnt_start = 1'b1;
            waiting_d = 1'b1;
          end
        end else if (cnt_done) begin
          waiting_d = 1'b0;
          if (!count_ok_track) state_d = LOST;
        end
        if (act_ev) begin
          blank_d  = 2'd3;
          recent_d = 11'(REPEAT_CYC - 1);
          if (recent != '0 && state_d == LOCKED) begin
            state_d   = ACQUIRE;
            tmr_d     = 13'(ACQ_MAX_CYC - 1);
            retry_d   = '0;
            relocks_d = (relocks != 8'hff) ? relocks + 8'd1 : relocks;
            waiting_d = 1'b0;
          end
        end
        if (stby && state_d == LOCKED) begin
          state_d  = STANDBY;
          parked_d = 1'b0;
          tmr_d    = 13'd0;
        end
      end

      // iso opens first, then VCO, pumps and driver stop; every code kept
      STANDBY: begin
        if (!parked) begin
          parked_d = 1'b1;
        end else if (!stby) begin
          state_d = WAKE;
          woke_d  = 1'b0;
          tmr_d   = 13'(PUMP_CYC - 1);
        end
      end

      // VCO on, pump on 64 ns later and geared for 0.5 us, FLL current off
      WAKE: begin
        if (tmr == '0) begin
          if (!woke) begin
            woke_d = 1'b1;
            tmr_d  = 13'(GEAR_CYC - 1);
          end else begin
            state_d = REPHASE;
            tmr_d   = RP_START;
          end
        end
      end

      BAND_FAIL: ;

      LOST: ;

      default: state_d = RESET;
    endcase

    // a restart or run = 0 from any state
    if (restart || !run) begin
      state_d   = RESET;
      waiting_d = 1'b0;
    end
  end

  // outputs of the next state
  always_comb begin
    pd_d       = 1'b0;
    en_d       = 1'b1;
    iso_d      = 1'b0;
    preset_d   = 1'b0;
    tsel_d     = 1'b0;
    gear_d     = 1'b0;
    fll_en_d   = 1'b0;
    act_clr_d  = act_ev;
    div_rstn_d = 1'b1;
    cnt_rstn_d = 1'b1;
    case (tclass_d)
      COLD:    psel_d = 2'b10;
      HOT:     psel_d = 2'b00;
      default: psel_d = 2'b01;
    endcase
    case (state_d)
      RESET: begin
        pd_d = 1'b1; en_d = 1'b0; iso_d = 1'b1; preset_d = 1'b1;
        act_clr_d = 1'b1; div_rstn_d = 1'b0; cnt_rstn_d = 1'b0;
      end
      BIAS_WAIT: begin
        en_d = 1'b0; iso_d = 1'b1; preset_d = 1'b1;
        act_clr_d = 1'b1; div_rstn_d = 1'b0; cnt_rstn_d = 1'b0;
      end
      TEMP_CLASS: begin
        iso_d = 1'b1; preset_d = 1'b1; tsel_d = 1'b1; act_clr_d = 1'b1;
      end
      BAND_SEARCH, BAND_FAIL: begin
        iso_d = 1'b1; preset_d = 1'b1; act_clr_d = 1'b1;
      end
      ACQUIRE: begin
        fll_en_d = 1'b1; act_clr_d = 1'b1;
      end
      LOCKED, LOST: begin
        fll_en_d = 1'b1;
      end
      REPHASE: begin
        div_rstn_d = (tmr_d <= RP_RELEASE);
        act_clr_d  = (tmr_d == RP_CLEAR);
      end
      LOCK_CHECK: ;
      STANDBY: begin
        iso_d = 1'b1; act_clr_d = 1'b1;
        if (parked_d) begin
          en_d = 1'b0; cnt_rstn_d = 1'b0;
        end
      end
      WAKE: begin
        iso_d     = !woke_d;
        gear_d    = woke_d;
        act_clr_d = 1'b1;
      end
      default: ;
    endcase
    locked_d  = (state_d == LOCKED);
    lost_d    = (state_d == LOST);
    standby_d = (state_d == STANDBY);
  end

  // the state and parked on the free clock, to leave STANDBY
  always_ff @(posedge clk_log or negedge rst_log_n) begin
    if (!rst_log_n) begin
      state  <= RESET;
      parked <= 1'b0;
    end else begin
      state  <= state_d;
      parked <= parked_d;
    end
  end

  // everything else on the gated clock
  always_ff @(posedge gclk_log or negedge rst_log_n) begin
    if (!rst_log_n) begin
      tmr      <= '0;
      sar_bit  <= 3'd4;
      bstep    <= B_SAR;
      cb_found <= 5'd16;
      n_found  <= '0;
      v_found  <= 1'b0;
      waiting  <= 1'b0;
      cb_r     <= 5'd16;
      fine     <= 4'd7;
      tclass   <= MID;
      retry    <= '0;
      relocks  <= '0;
      good     <= '0;
      blank    <= '0;
      recent   <= '0;
      woke     <= 1'b0;
      bf       <= 1'b0;
      fe       <= 1'b0;
      pd       <= 1'b1;
      en       <= 1'b0;
      iso      <= 1'b1;
      preset   <= 1'b1;
      psel0    <= 1'b1;
      psel1    <= 1'b0;
      tsel     <= 1'b0;
      gear     <= 1'b0;
      fll_en   <= 1'b0;
      act_clr  <= 1'b1;
      div_rstn <= 1'b0;
      cnt_rstn <= 1'b0;
      locked   <= 1'b0;
      lost     <= 1'b0;
      standby  <= 1'b0;
    end else begin
      tmr      <= tmr_d;
      sar_bit  <= sar_bit_d;
      bstep    <= bstep_d;
      cb_found <= cb_found_d;
      n_found  <= n_found_d;
      v_found  <= v_found_d;
      waiting  <= waiting_d;
      cb_r     <= cb_d;
      fine     <= fine_d;
      tclass   <= tclass_d;
      retry    <= retry_d;
      relocks  <= relocks_d;
      good     <= good_d;
      blank    <= act_ev ? 2'd3 : blank_d;
      recent   <= recent_d;
      woke     <= woke_d;
      bf       <= bf_d;
      fe       <= fe_d;
      pd       <= pd_d;
      en       <= en_d;
      iso      <= iso_d;
      preset   <= preset_d;
      psel0    <= psel_d[0];
      psel1    <= psel_d[1];
      tsel     <= tsel_d;
      gear     <= gear_d;
      fll_en   <= fll_en_d;
      act_clr  <= act_clr_d;
      div_rstn <= div_rstn_d;
      cnt_rstn <= cnt_rstn_d;
      locked   <= locked_d;
      lost     <= lost_d;
      standby  <= standby_d;
    end
  end

  // the reset of the clk_log divider follows the chip reset, so this clock never stops itself
  assign log_rstn = rst_n;

  assign cb             = cb_r;
  assign band_fail      = bf;
  assign fine_exhausted = fe;

  // fine code as units in, thermometer
  always_comb begin
    for (int i = 0; i < 15; i++) fb[i] = (fine > 4'(i));
  end

endmodule
