`timescale 1ns/1ps

// DAERC sequencer. A START taken while EN is high powers the analog core through AON and,
// once the core has woken and the resonator is quiet, runs the prime, auto-zero, frequency
// and optional Q ring-downs, counting the synchronised comparator edges into M, MF, N1 and
// N2 under edge rules that keep chatter, an absent resonator or noise from passing as a
// frequency. DONE rises and AON falls as soon as the last count ends, and a quiet count of
// the settle length from the last release holds back the next excitation. In test mode it
// releases the integrator onto the TEST tone, raises READY after auto-zero and counts from
// a second START that says the tone is on.

module daerc_sequencer (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        START,
  input  logic        TMODE,
  input  logic        QEN,
  input  logic        NSEL,
  input  logic [8:0]  DIV,
  input  logic [2:0]  EXC_LEN,
  input  logic [2:0]  SETTLE_LEN,
  input  logic        SCK,
  input  logic        COMP,
  output logic        PHI1,
  output logic        PHI1D,
  output logic        PHI2,
  output logic        PHIAZ,
  output logic        PHIAZ2,
  output logic [1:0]  TAP,
  output logic        DRV,
  output logic        AON,
  output logic        HOLD,
  output logic        BUSY,
  output logic        READY,
  output logic        DONE,
  output logic        ERR,
  output logic        QV,
  output logic [15:0] M,
  output logic [15:0] MF,
  output logic [9:0]  N1,
  output logic [9:0]  N2,
  output logic        SDO
);

  localparam int AZ_CLOCKS        = 128;
  localparam int AZ2_LAG          = 4;
  localparam int PRECHARGE_CLOCKS = 100;
  localparam int TEST_WAIT_CLOCKS = 50;
  // The synchroniser and f_since together count one clock short of the raw edge time, so 101
  // here takes the first edge sampled 100 clocks (2 us) after the release (case holdoff_edge).
  localparam int COUNT_HOLDOFF    = 101;
  localparam int TEST_Q_PERIODS   = 32;
  localparam int TEST_TAP_GUARD   = 2;
  // Clocks from AON to the prime's excitation or the test precharge: 20 us, 1.6 times the
  // worst wake of the core (12.4 us at ss_cold, set by VMID, bench wake).
  localparam int WAKE_CLOCKS      = 1000;
  localparam int WAKE_BITS        = $clog2(WAKE_CLOCKS + 1);

  typedef enum logic [3:0] {
    S_IDLE, S_WAKE, S_EXC_WAIT, S_EXCITE, S_RELEASE, S_RING, S_RECOVER, S_AZ,
    S_T_PRECHARGE, S_T_WAIT, S_T_AZ, S_T_READY, S_T_FREQ, S_T_GUARD, S_T_Q, S_FINISH
  } state_t;

  typedef enum logic [1:0] {STEP_PRIME, STEP_FREQ, STEP_Q1, STEP_Q2} step_t;

  state_t state;
  step_t  step;

  // Pin decoding

  logic        div_ok;
  logic [11:0] div_x3;
  logic [11:0] div_x5;
  logic [11:0] release_clocks;
  logic [8:0]  div_half;
  logic [6:0]  div_quarter;
  logic [9:0]  div_double;

  assign div_ok         = (DIV >= 9'd25) && (DIV <= 9'd500);
  assign div_x3         = {3'b000, DIV} + {2'b00, DIV, 1'b0};
  assign div_x5         = {3'b000, DIV} + {1'b0, DIV, 2'b00};
  assign release_clocks = ({3'b000, DIV} + {1'b0, DIV, 2'b00} + 12'd2) >> 2;
  assign div_half       = DIV >> 1;
  assign div_quarter    = DIV[8:2];
  assign div_double     = {DIV, 1'b0};

  // Input synchronisers

  logic [2:0] comp_sync, start_sync, sck_sync;
  logic [1:0] en_sync;
  logic       comp_rise, comp_fall, start_rise, sck_rise, en_on;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      comp_sync  <= '0;
      start_sync <= '0;
      sck_sync   <= '0;
      en_sync    <= '0;
    end else begin
      comp_sync  <= {comp_sync[1:0], COMP};
      start_sync <= {start_sync[1:0], START};
      sck_sync   <= {sck_sync[1:0], SCK};
      en_sync    <= {en_sync[0], EN};
    end
  end

  assign comp_rise  =  comp_sync[1] & ~comp_sync[2];
  assign comp_fall  = ~comp_sync[1] &  comp_sync[2];
  assign start_rise =  start_sync[1] & ~start_sync[2];
  assign sck_rise   =  sck_sync[1] & ~sck_sync[2];
  assign en_on      =  en_sync[1];

  // Drive divider

  logic [8:0] drv_count;
  logic [8:0] drv_next;
  logic       drv_wrap;

  assign drv_wrap = ({1'b0, drv_count} + 10'd1) >= {1'b0, DIV};
  assign drv_next = drv_wrap ? 9'd0 : drv_count + 9'd1;

  // DRV stops while DIV is out of range, so a bad setting never reaches the board.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      drv_count <= '0;
      DRV       <= 1'b0;
    end else if (!div_ok) begin
      drv_count <= '0;
      DRV       <= 1'b0;
    end else begin
      drv_count <= drv_next;
      DRV       <= drv_next < div_half;
    end
  end

  // Measurement settings, latched at START

  logic        tmode_run, qen_run;
  logic [6:0]  n_target;
  logic [7:0]  freq_timeout;
  logic [11:0] exc_periods_target, settle_periods_target;
  logic [2:0]  exc_len_run, settle_len_run;

  assign exc_periods_target    = 12'd16 << exc_len_run;
  assign settle_periods_target = 12'd16 << settle_len_run;
  assign freq_timeout          = (n_target == 7'd64) ? 8'd136 : 8'd40;

  // Hold and integrate phases

  logic clamp;
  logic release_now;

  // PHI1D falls exactly one clock after clamp drops, and PHI2 never overlaps it.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      PHI1D <= 1'b1;
      PHI2  <= 1'b0;
    end else if (clamp) begin
      PHI2 <= 1'b0;
      if (!PHI2) PHI1D <= 1'b1;
    end else begin
      PHI1D <= 1'b0;
      if (!PHI1D) PHI2 <= 1'b1;
    end
  end

  assign release_now = PHI1D & ~clamp;

  // Abort on EN or DIV

  logic abort;
  logic quiet_restart;

  assign abort = BUSY && state != S_FINISH && (!en_on || !div_ok);

  // An abort that stops the drive before its release restarts the quiet count there.
  // After a release the resonator has rung freely since, so the count runs on.
  assign quiet_restart = abort && (state == S_EXCITE || state == S_RELEASE);

  // Window timer in drive periods

  logic        test_f_go, test_q_go;
  logic        win_start;
  logic [8:0]  ring_tick;
  logic [11:0] ring_periods;

  assign win_start = release_now | test_f_go | test_q_go | quiet_restart;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      ring_tick    <= '0;
      ring_periods <= '0;
    end else if (win_start) begin
      ring_tick    <= '0;
      ring_periods <= '0;
    end else if (({1'b0, ring_tick} + 10'd1) >= {1'b0, DIV}) begin
      ring_tick <= '0;
      if (ring_periods != '1) ring_periods <= ring_periods + 12'd1;
    end else begin
      ring_tick <= ring_tick + 9'd1;
    end
  end

  // Wake and quiet count

  logic                 start_take;
  logic [WAKE_BITS-1:0] wake_left;
  logic                 quiet, quiet_over;
  logic [2:0]           quiet_len;

  assign start_take = state == S_IDLE && start_rise && div_ok && en_on;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      wake_left <= '0;
    else if (start_take)
      wake_left <= WAKE_BITS'(WAKE_CLOCKS);
    else if (wake_left != '0)
      wake_left <= wake_left - 1'b1;
  end

  // The quiet count shares the window timer, which nothing else restarts until the next
  // prime. Its length is latched, because a START during the count latches new settings.
  assign quiet_over = ring_periods >= (12'd16 << quiet_len);

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      quiet     <= 1'b0;
      quiet_len <= '0;
    end else if (release_now || quiet_restart) begin
      quiet     <= 1'b1;
      quiet_len <= settle_len_run;
    end else if (quiet_over) begin
      quiet <= 1'b0;
    end
  end

  // Frequency count

  logic        f_go, f_on, f_counting, f_have_last, f_last_rise, f_done, f_err;
  logic [1:0]  f_edges;
  logic [6:0]  f_since;
  logic [6:0]  f_blank;
  logic [8:0]  f_half, f_prev_half;
  logic        f_prev_valid;
  logic [11:0] f_half_x4, f_period_x4;
  logic        f_take_rise, f_take_fall, f_take, f_start, f_half_bad, f_period_bad;
  logic        m_on, mf_on, m_fin, mf_fin;
  logic [6:0]  m_periods, mf_periods;
  logic [15:0] m_clocks, mf_clocks;
  logic        finishing;

  assign f_go = (release_now && state == S_RING && step == STEP_FREQ) || test_f_go;

  assign f_take_rise = f_on && comp_rise && f_blank == '0 && !(f_have_last &&  f_last_rise);
  assign f_take_fall = f_on && comp_fall && f_blank == '0 && !(f_have_last && !f_last_rise);
  assign f_take      = f_take_rise | f_take_fall;
  assign f_start     = f_take && !f_counting && f_edges == 2'd2 && f_since >= 7'(COUNT_HOLDOFF);
  assign f_half_x4   = ({3'b000, f_half} + 12'd1) << 2;
  // The DIV/4 blank already rejects half periods below the window, so only the
  // upper bound needs a check, and it fires as soon as the half period overruns.
  assign f_half_bad  = f_on && f_counting && f_half_x4 > div_x3;

  // Dense noise is accepted once per blank, at DIV/4 + 1 clocks, which the half-period
  // window lets through. Every full period must also lie within DIV +- DIV/4.
  assign f_period_x4  = ({3'b000, f_prev_half} + {3'b000, f_half} + 12'd1) << 2;
  assign f_period_bad = f_on && f_counting && f_take && f_prev_valid &&
                        (f_period_x4 < div_x3 || f_period_x4 > div_x5);
  assign f_done      = m_fin && mf_fin;
  assign f_err       = f_on && !f_done &&
                       (f_half_bad || f_period_bad ||
                        (!f_have_last && ring_periods >= 12'd4) ||
                        ring_periods >= {4'd0, freq_timeout});

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      f_on        <= 1'b0;
      f_counting  <= 1'b0;
      f_have_last <= 1'b0;
      f_last_rise <= 1'b0;
      f_edges     <= '0;
      f_since     <= '0;
      f_blank     <= '0;
      f_half      <= '0;
      f_prev_half <= '0;
      f_prev_valid <= 1'b0;
      m_on        <= 1'b0;
      mf_on       <= 1'b0;
      m_fin       <= 1'b0;
      mf_fin      <= 1'b0;
      m_periods   <= '0;
      mf_periods  <= '0;
      m_clocks    <= '0;
      mf_clocks   <= '0;
    end else if (f_go) begin
      f_on        <= 1'b1;
      f_counting  <= 1'b0;
      f_have_last <= 1'b0;
      f_edges     <= '0;
      f_since     <= '0;
      f_blank     <= '0;
      f_half      <= '0;
      f_prev_valid <= 1'b0;
      m_on        <= 1'b0;
      mf_on       <= 1'b0;
      m_fin       <= 1'b0;
      mf_fin      <= 1'b0;
    end else if (f_on) begin
      if (f_done || f_err || finishing) f_on <= 1'b0;

      if (f_since != '1) f_since <= f_since + 7'd1;
      if (f_blank != '0) f_blank <= f_blank - 7'd1;
      if (f_half != '1) f_half <= f_half + 9'd1;
      if (m_on && m_clocks != '1) m_clocks <= m_clocks + 16'd1;
      if (mf_on && mf_clocks != '1) mf_clocks <= mf_clocks + 16'd1;

      if (f_take) begin
        f_have_last <= 1'b1;
        f_last_rise <= f_take_rise;
        f_blank     <= div_quarter;
        f_half      <= '0;
        f_prev_half <= f_half + 9'd1;
        f_prev_valid <= f_counting;
        if (!f_counting && f_edges != 2'd2) f_edges <= f_edges + 2'd1;
        if (f_start) f_counting <= 1'b1;
      end

      // M over rising-edge periods
      if (f_take_rise && (f_start || f_counting)) begin
        if (!m_on && !m_fin) begin
          m_on      <= 1'b1;
          m_clocks  <= '0;
          m_periods <= '0;
        end else if (m_on) begin
          if (m_periods + 7'd1 == n_target) begin
            m_on  <= 1'b0;
            m_fin <= 1'b1;
          end
          m_periods <= m_periods + 7'd1;
        end
      end

      // MF over falling-edge periods
      if (f_take_fall && (f_start || f_counting)) begin
        if (!mf_on && !mf_fin) begin
          mf_on      <= 1'b1;
          mf_clocks  <= '0;
          mf_periods <= '0;
        end else if (mf_on) begin
          if (mf_periods + 7'd1 == n_target) begin
            mf_on  <= 1'b0;
            mf_fin <= 1'b1;
          end
          mf_periods <= mf_periods + 7'd1;
        end
      end
    end
  end

  // Q count

  logic       q_go, q_on, q_fixed, q_take, q_silent, q_done, q_err;
  logic [7:0] q_blank;
  logic [9:0] q_quiet;
  logic [9:0] q_count;

  assign q_go     = (release_now && state == S_RING && (step == STEP_Q1 || step == STEP_Q2)) ||
                    test_q_go;
  assign q_take   = q_on && comp_rise && q_blank == '0;
  assign q_silent = ({1'b0, q_quiet} + 11'd1) >= {1'b0, div_double};
  assign q_done   = q_on && (q_fixed ? ring_periods >= 12'(TEST_Q_PERIODS) : (q_silent && !q_take));
  assign q_err    = q_on && q_count == '1;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      q_on    <= 1'b0;
      q_fixed <= 1'b0;
      q_blank <= '0;
      q_quiet <= '0;
      q_count <= '0;
    end else if (q_go) begin
      q_on    <= 1'b1;
      q_fixed <= tmode_run;
      q_blank <= '0;
      q_quiet <= '0;
      q_count <= '0;
    end else if (q_on) begin
      if (q_done || q_err || finishing) q_on <= 1'b0;
      if (q_blank != '0) q_blank <= q_blank - 8'd1;
      if (q_quiet != '1) q_quiet <= q_quiet + 10'd1;
      if (q_take) begin
        q_blank <= div_half[7:0];
        q_quiet <= '0;
        if (q_count != '1) q_count <= q_count + 10'd1;
      end
    end
  end

  // Main sequence

  logic [10:0] timer;
  logic [11:0] exc_periods;
  logic        meas_err;
  logic        last_step;

  assign finishing = (state == S_FINISH);
  assign last_step = (step == STEP_FREQ && !qen_run) || step == STEP_Q2;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state          <= S_IDLE;
      step           <= STEP_PRIME;
      clamp          <= 1'b1;
      PHI1           <= 1'b0;
      PHIAZ          <= 1'b0;
      PHIAZ2         <= 1'b0;
      TAP            <= 2'd0;
      AON            <= 1'b0;
      HOLD           <= 1'b0;
      BUSY           <= 1'b0;
      READY          <= 1'b0;
      DONE           <= 1'b0;
      QV             <= 1'b0;
      meas_err       <= 1'b0;
      timer          <= '0;
      exc_periods    <= '0;
      test_f_go      <= 1'b0;
      test_q_go      <= 1'b0;
      tmode_run      <= 1'b0;
      qen_run        <= 1'b0;
      n_target       <= 7'd16;
      exc_len_run    <= '0;
      settle_len_run <= '0;
      M              <= '0;
      MF             <= '0;
      N1             <= '0;
      N2             <= '0;
    end else begin
      test_f_go <= 1'b0;
      test_q_go <= 1'b0;
      if (timer != '1) timer <= timer + 11'd1;

      // Counts are published as soon as they complete.
      if (f_on && m_on && f_take_rise && m_periods + 7'd1 == n_target)
        M <= (m_clocks == '1) ? m_clocks : m_clocks + 16'd1;
      if (f_on && mf_on && f_take_fall && mf_periods + 7'd1 == n_target)
        MF <= (mf_clocks == '1) ? mf_clocks : mf_clocks + 16'd1;

      // PHI1 drops with the abort, on the clock that restarts the quiet count.
      if (abort) begin
        PHI1     <= 1'b0;
        clamp    <= 1'b1;
        meas_err <= 1'b1;
        state    <= S_FINISH;
      end else begin
        case (state)
          S_IDLE: begin
            clamp <= 1'b1;
            if (start_take) begin
              tmode_run      <= TMODE;
              qen_run        <= QEN;
              n_target       <= (NSEL && !TMODE) ? 7'd64 : 7'd16;
              exc_len_run    <= EXC_LEN;
              settle_len_run <= SETTLE_LEN;
              M              <= '0;
              MF             <= '0;
              N1             <= '0;
              N2             <= '0;
              BUSY           <= 1'b1;
              DONE           <= 1'b0;
              READY          <= 1'b0;
              QV             <= 1'b0;
              meas_err       <= 1'b0;
              TAP            <= 2'd0;
              step           <= STEP_PRIME;
              AON            <= 1'b1;
              state          <= S_WAKE;
            end
          end

          // The test precharge waits for the quiet count too, because the resonator
          // stays on VG in test mode.
          S_WAKE: begin
            if (wake_left == '0 && !quiet) begin
              HOLD  <= 1'b1;
              timer <= '0;
              if (tmode_run) state <= S_T_PRECHARGE;
              else           state <= S_EXC_WAIT;
            end
          end

          S_EXC_WAIT: begin
            if (drv_wrap && PHI1D) begin
              PHI1        <= 1'b1;
              exc_periods <= '0;
              state       <= S_EXCITE;
            end
          end

          S_EXCITE: begin
            if (drv_wrap) begin
              if (exc_periods + 12'd1 == exc_periods_target) begin
                PHI1  <= 1'b0;
                timer <= '0;
                state <= S_RELEASE;
              end
              exc_periods <= exc_periods + 12'd1;
            end
          end

          // clamp drops one clock early because PHI1D follows it by a clock
          S_RELEASE: begin
            if ({1'b0, timer} + 12'd2 == release_clocks) begin
              clamp <= 1'b0;
              state <= S_RING;
            end
          end

          // The settle runs from the release, but a count that is still running keeps
          // the resonator released until it ends. The last count has no settle after it,
          // since the quiet count holds the next prime back instead.
          S_RING: begin
            if (!PHI1D && (f_err || q_err)) begin
              meas_err <= 1'b1;
              state    <= S_FINISH;
            end else if (!PHI1D && !f_on && !q_on &&
                         (last_step || ring_periods >= settle_periods_target)) begin
              if (step == STEP_PRIME) begin
                PHIAZ  <= 1'b1;
                PHIAZ2 <= 1'b1;
                timer  <= '0;
                state  <= S_AZ;
              end else begin
                clamp <= 1'b1;
                state <= S_RECOVER;
              end
            end
            if (q_done && step == STEP_Q1) N1 <= q_count;
            if (q_done && step == STEP_Q2) N2 <= q_count;
          end

          S_RECOVER: begin
            if (PHI1D) begin
              timer <= '0;
              case (step)
                STEP_FREQ: begin
                  if (qen_run) begin
                    step  <= STEP_Q1;
                    TAP   <= 2'd1;
                    state <= S_EXC_WAIT;
                  end else begin
                    state <= S_FINISH;
                  end
                end
                STEP_Q1: begin
                  step  <= STEP_Q2;
                  TAP   <= 2'd2;
                  state <= S_EXC_WAIT;
                end
                default: state <= S_FINISH;
              endcase
            end
          end

          // Auto-zero runs at the end of the prime's settle, still released, so that
          // C_AZ stores the level that every later ring-down is centred on. The
          // clamp's hold level differs from it by the release step and the centre offset.
          S_AZ: begin
            if (timer == 11'(AZ_CLOCKS - 1)) PHIAZ <= 1'b0;
            if (timer == 11'(AZ_CLOCKS + AZ2_LAG - 1)) begin
              PHIAZ2 <= 1'b0;
              clamp  <= 1'b1;
              step   <= STEP_FREQ;
              state  <= S_EXC_WAIT;
            end
          end

          S_T_PRECHARGE: begin
            if (timer == 11'(PRECHARGE_CLOCKS - 1)) begin
              clamp <= 1'b0;
              timer <= '0;
              state <= S_T_WAIT;
            end
          end

          S_T_WAIT: begin
            if (timer == 11'(TEST_WAIT_CLOCKS)) begin
              PHIAZ  <= 1'b1;
              PHIAZ2 <= 1'b1;
              timer  <= '0;
              state  <= S_T_AZ;
            end
          end

          S_T_AZ: begin
            if (timer == 11'(AZ_CLOCKS - 1)) PHIAZ <= 1'b0;
            if (timer == 11'(AZ_CLOCKS + AZ2_LAG - 1)) begin
              PHIAZ2 <= 1'b0;
              READY  <= 1'b1;
              state  <= S_T_READY;
            end
          end

          // A tester applies the tone some time after it sees READY, and with TEST at its
          // DC level VOUT rests on the stored threshold, where noise makes edges. So COMP
          // is ignored and no timer runs until a second START says that the tone is on;
          // the count and the no-edge timer begin there.
          S_T_READY: begin
            if (start_rise) begin
              test_f_go <= 1'b1;
              state     <= S_T_FREQ;
            end
          end

          S_T_FREQ: begin
            if (!test_f_go && f_err) begin
              meas_err <= 1'b1;
              state    <= S_FINISH;
            end else if (!test_f_go && f_done) begin
              TAP   <= 2'd1;
              timer <= '0;
              state <= S_T_GUARD;
            end
          end

          S_T_GUARD: begin
            if (timer + 11'd1 == 11'(TEST_TAP_GUARD) * {1'b0, DIV}) begin
              test_q_go <= 1'b1;
              state     <= S_T_Q;
            end
          end

          S_T_Q: begin
            if (!test_q_go && q_done) begin
              if (TAP == 2'd1) begin
                N1    <= q_count;
                TAP   <= 2'd2;
                timer <= '0;
                state <= S_T_GUARD;
              end else begin
                N2    <= q_count;
                state <= S_FINISH;
              end
            end
          end

          // The core sleeps only once it is clamped again (PHI2 low, PHI1D high), so that
          // an abort or the end of the test mode never powers it down while released.
          S_FINISH: begin
            clamp  <= 1'b1;
            PHI1   <= 1'b0;
            PHIAZ  <= 1'b0;
            PHIAZ2 <= 1'b0;
            TAP    <= 2'd0;
            if (PHI1D && !PHI2) begin
              AON   <= 1'b0;
              HOLD  <= 1'b0;
              BUSY  <= 1'b0;
              READY <= 1'b0;
              DONE  <= 1'b1;
              QV    <= !meas_err && (qen_run || tmode_run) && N2 >= 10'd2;
              state <= S_IDLE;
            end
          end

          default: state <= S_IDLE;
        endcase
      end
    end
  end

  // Error flag

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) ERR <= 1'b0;
    else        ERR <= meas_err | !div_ok;
  end

  // Serial read-out: SDO shows the next bit, and each SCK rising edge moves on by one.

  logic [51:0] shift;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      shift <= '0;
    else if (state == S_FINISH)
      shift <= {M, MF, N1, N2};
    else if (sck_rise)
      shift <= {shift[50:0], 1'b0};
  end

  assign SDO = shift[51];

endmodule
