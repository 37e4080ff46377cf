`timescale 1ns/1ps

// Self-checking bench for daerc_sequencer around a comparator model and a reference count

module tb_sequencer;

  localparam real CLK_NS = 20.0;

  localparam int KIND_RING   = 0;
  localparam int KIND_SILENT = 1;
  localparam int KIND_RANDOM = 2;
  localparam int KIND_TONE   = 3;

  // DUT

  logic        CLK = 1'b0, RST_N = 1'b0, EN = 1'b1, START = 1'b0, TMODE = 1'b0, QEN = 1'b0, NSEL = 1'b0;
  logic [8:0]  DIV = 9'd50;
  logic [2:0]  EXC_LEN = 3'd0, SETTLE_LEN = 3'd0;
  logic        SCK = 1'b0, COMP = 1'b0;
  logic        PHI1, PHI1D, PHI2, PHIAZ, PHIAZ2, DRV, AON, HOLD, BUSY, READY, DONE, ERR, QV, SDO;
  logic [1:0]  TAP;
  logic [15:0] M, MF;
  logic [9:0]  N1, N2;

  daerc_sequencer dut (.*);

  always #(CLK_NS / 2) CLK = ~CLK;

  // Bookkeeping

  int    failures = 0;
  int    case_failures = 0;
  string case_name = "reset";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("miss: %s: %s", case_name, what);
    end
  endtask

  // Comparator model settings

  int  comp_kind = KIND_RING;
  real period_ns = 1000.0;
  real high_ns = 500.0;
  real phase_ns = 230.3;
  real chirp = 0.0;
  int  cycles_tap [3] = '{80, 40, 10};
  int  chatter_rise = -1;
  int  chatter_fall = -1;
  bit  tone_pass [3] = '{1'b1, 1'b1, 1'b0};
  real tone_delay_ns = 1500.0;
  int  random_seed = 20240611;

  // What the model did after each release

  int  release_count = 0;
  real release_time [8];
  int  rises_after [8];
  real last_rise [8];
  real freq_rise [1024];
  real freq_fall [1024];
  int  freq_rises = 0, freq_falls = 0;

  // Model of the comparator output

  task automatic comp_burst(input logic level);
    #50.0 COMP = ~level;
    #50.0 COMP =  level;
    #50.0 COMP = ~level;
    #50.0 COMP =  level;
    #10.0 COMP = ~level;
    #60.0 COMP =  level;
  endtask

  task automatic ring_down(input int index, input int tap);
    real period, high;
    int  cycles;
    period = period_ns;
    high   = high_ns;
    cycles = cycles_tap[tap];
    #(phase_ns);
    for (int i = 0; i < cycles && !PHI1D; i++) begin
      COMP = 1'b1;
      rises_after[index]++;
      last_rise[index] = $realtime;
      if (index == 2) begin
        freq_rise[freq_rises] = $realtime;
        freq_rises++;
      end
      if (i == chatter_rise) begin
        comp_burst(1'b1);
        #(high - 270.0);
      end else begin
        #(high);
      end
      COMP = 1'b0;
      if (index == 2) begin
        freq_fall[freq_falls] = $realtime;
        freq_falls++;
      end
      if (i == chatter_fall) begin
        comp_burst(1'b0);
        #(period - high - 270.0);
      end else begin
        #(period - high);
      end
      period = period * (1.0 + chirp);
      high   = high * (1.0 + chirp);
    end
    COMP = 1'b0;
  endtask

  int random_min = 3, random_span = 40;

  task automatic random_edges();
    int steps;
    for (int i = 0; i < 20000 && !PHI1D; i++) begin
      steps = random_min + ($unsigned($random(random_seed)) % random_span);
      #(steps * CLK_NS + 3.7);
      COMP = ~COMP;
    end
    COMP = 1'b0;
  endtask

  initial begin
    forever begin
      @(negedge PHI1D);
      if (BUSY) begin
        release_count++;
        release_time[release_count] = $realtime;
        rises_after[release_count] = 0;
        if (comp_kind == KIND_RING)   ring_down(release_count, TAP);
        if (comp_kind == KIND_RANDOM) random_edges();
      end
    end
  end

  // Tester in test mode: it sees READY, applies the tone tone_delay_ns later and then
  // pulses START to say that the tone is on. Before the tone, noise edges from VOUT
  // resting on the stored threshold reach COMP; the comparator passes the tone only
  // above the tap.
  logic tone = 1'b0;
  logic tone_on = 1'b0;
  logic rest_noise = 1'b0;
  bit   noise_before_tone = 1'b1;
  int   noise_seed = 20261222;

  initial begin
    forever begin
      @(posedge READY);
      if (TMODE && (comp_kind == KIND_TONE || comp_kind == KIND_SILENT)) begin
        for (real t = 0.0; t < tone_delay_ns; t = t + 30.0) begin
          #30.0;
          if (noise_before_tone && ($unsigned($random(noise_seed)) % 3) == 0)
            rest_noise = ~rest_noise;
        end
        rest_noise = 1'b0;
        if (comp_kind == KIND_TONE) tone_on = 1'b1;
        fork
          begin
            #(500.0 + 7.1) START = 1'b1;
            #200.0 START = 1'b0;
          end
          while (READY) begin
            tone = 1'b1; #(high_ns);
            tone = 1'b0; #(period_ns - high_ns);
          end
        join
        tone_on = 1'b0;
      end
    end
  end

  always @(tone, tone_on, rest_noise, TAP)
    if (comp_kind == KIND_TONE || comp_kind == KIND_SILENT)
      COMP = tone_on ? (tone & tone_pass[TAP]) : rest_noise;

  // Reference counts

  function automatic real ref_clocks(input bit falling, input int n);
    real edge_time [2048];
    int  edges, start;
    real holdoff;
    int  first;
    edges = 0;
    for (int i = 0; i < freq_rises; i++) begin
      edge_time[2 * i] = freq_rise[i];
      if (i < freq_falls) edge_time[2 * i + 1] = freq_fall[i];
    end
    edges = freq_rises + freq_falls;
    holdoff = release_time[2] + 100 * CLK_NS;
    start = -1;
    for (int k = 2; k < edges; k++)
      if (start < 0 && edge_time[k] >= holdoff) start = k;
    if (start < 0) return -1.0;
    // even indices are rising edges
    first = (start % 2 == falling) ? start : start + 1;
    if (first + 2 * n >= edges) return -1.0;
    return (edge_time[first + 2 * n] - edge_time[first]) / CLK_NS;
  endfunction

  function automatic bit within_one(input int count, input real reference);
    return reference > 0.0 && count > reference - 1.0 && count < reference + 1.0;
  endfunction

  // Phase timing monitor, sampled mid-cycle

  int  cycle = 0;
  bit  monitor_on = 1'b1;
  logic p_phi1 = 0, p_phi1d = 1, pp_phi1d = 1, p_phi2 = 0, pp_phi2 = 0;
  logic p_phiaz = 0, p_phiaz2 = 0, p_drv = 0, p_busy = 0, p_done = 0, p_ready = 0;
  int  t_phi1_rise = 0, t_phi1_fall = 0, t_phi1d_fall = 0, t_az_rise = 0, t_az_fall = 0;
  int  t_drv_rise = -1, t_drv_fall = 0;
  int  release_clocks, exc_clocks, settle_clocks;

  // power, wake and quiet count
  int  wake_clocks;
  logic p_aon = 0, p_hold = 0;
  int  t_aon_rise = 0, t_aon_fall = 0, t_hold_rise = 0, t_hold_fall = 0, t_done_rise = 0;
  int  t_first_phi1 = -1, t_phi1d_rise = 0;
  real done_ns = 0.0;
  int  t_quiet_from = 0, quiet_need = 0;
  int  meas_releases = 0;
  bit  meas_qen = 1'b0, last_release;

  initial wake_clocks = dut.WAKE_CLOCKS;

  always @(negedge CLK) begin
    cycle++;
    release_clocks = (5 * DIV + 2) / 4;
    exc_clocks     = (16 << EXC_LEN) * DIV;
    settle_clocks  = (16 << SETTLE_LEN) * DIV;
    if (RST_N && monitor_on) begin
      check(!(PHI1D && PHI2), "PHI1D and PHI2 overlap");
      check(!(PHI1 && PHI2), "PHI1 and PHI2 overlap");
      if (PHI1) check(PHI1D, "PHI1 high without PHI1D");
      if (PHI2 && !p_phi2) check(!p_phi1d && pp_phi1d, "PHI2 did not rise one clock after PHI1D fell");
      if (PHI1D && !p_phi1d) check(!p_phi2 && pp_phi2, "PHI1D did not rise one clock after PHI2 fell");
      // an EN abort drops PHI1 at once, off the drive's edges
      if (PHI1 != p_phi1 && EN) check(DRV && !p_drv, "PHI1 edge off a DRV rising edge");
      if (PHI1 && !p_phi1) begin
        t_phi1_rise = cycle;
        if (t_first_phi1 < 0) t_first_phi1 = cycle;
        check(cycle - t_aon_rise >= wake_clocks, "excitation before the wake ended");
        check(cycle - t_quiet_from >= quiet_need,
              $sformatf("excitation %0d clocks after the drive stopped or the last release, quiet count %0d",
                        cycle - t_quiet_from, quiet_need));
      end
      if (!PHI1 && p_phi1) begin
        t_phi1_fall = cycle;
        t_quiet_from = cycle;
        quiet_need = settle_clocks;
        if (EN) check(cycle - t_phi1_rise == exc_clocks, "excitation length");
      end
      if (TMODE) check(!PHI1, "PHI1 high in test mode");
      if (!PHI1D && p_phi1d) begin
        t_phi1d_fall = cycle;
        t_quiet_from = cycle;
        quiet_need = settle_clocks;
        meas_releases++;
        if (!TMODE) check(cycle - t_phi1_fall == release_clocks, "release delay after PHI1");
        else check(HOLD && cycle - t_aon_rise >= wake_clocks + 100, "test precharge before the wake ended");
      end
      // the last count of a measurement has no settle after it
      last_release = (meas_releases == 2 && !meas_qen) || meas_releases == 4;
      if (PHI1D && !p_phi1d) begin
        t_phi1d_rise = cycle;
        if (!TMODE && !ERR && EN && !last_release)
          check(cycle - t_phi1d_fall >= settle_clocks, "settle shorter than its setting");
      end
      check(AON == BUSY, "AON differs from BUSY");
      if (HOLD) check(AON, "HOLD high with AON low");
      if (PHI1 || PHIAZ || READY) check(HOLD, "PHI1, PHIAZ or READY high without HOLD");
      if (AON && !p_aon) begin
        t_aon_rise = cycle;
        t_first_phi1 = -1;
        meas_releases = 0;
        meas_qen = QEN;
      end
      if (!AON && p_aon) begin
        t_aon_fall = cycle;
        check(DONE && !p_done, "AON fell off DONE's rising edge");
        check(p_phi1d && !p_phi2, "AON fell while the core was released");
      end
      if (HOLD && !p_hold) begin
        t_hold_rise = cycle;
        check(cycle - t_aon_rise >= wake_clocks, "HOLD rose before the wake ended");
      end
      if (!HOLD && p_hold) begin
        t_hold_fall = cycle;
        check(DONE && !p_done, "HOLD fell off DONE's rising edge");
      end
      if (DONE && !p_done) begin
        t_done_rise = cycle;
        done_ns = $realtime - CLK_NS / 2.0;
      end
      if (PHIAZ && !p_phiaz) begin
        t_az_rise = cycle;
        check(PHIAZ2 && !p_phiaz2, "PHIAZ2 did not rise with PHIAZ");
        check(TAP == 2'd0, "auto-zero off tap 0");
      end
      if (!PHIAZ && p_phiaz) begin
        t_az_fall = cycle;
        check(cycle - t_az_rise == 128, "PHIAZ width");
      end
      if (!PHIAZ2 && p_phiaz2) begin
        check(cycle - t_az_fall == 4, "PHIAZ2 lag after PHIAZ");
        if (TMODE) check(READY, "READY did not rise with the end of auto-zero");
      end
      if (PHIAZ2 && !TMODE) check(!PHI1D && PHI2, "auto-zero outside the settled ring-down");
      if (READY && !p_ready) check(TMODE, "READY outside test mode");
      if (DRV && !p_drv) begin
        if (t_drv_rise >= 0) check(cycle - t_drv_rise == DIV, "DRV period");
        t_drv_rise = cycle;
      end
      if (!DRV && p_drv && t_drv_rise >= 0) check(cycle - t_drv_rise == DIV / 2, "DRV high time");
      if (DONE && !p_done) check(!BUSY, "BUSY still high at DONE");
      if (!BUSY && p_busy) check(DONE, "BUSY fell without DONE");
    end
    pp_phi1d = p_phi1d; p_phi1d = PHI1D;
    pp_phi2 = p_phi2;   p_phi2 = PHI2;
    p_phi1 = PHI1; p_phiaz = PHIAZ; p_phiaz2 = PHIAZ2; p_drv = DRV;
    p_busy = BUSY; p_done = DONE; p_ready = READY;
    p_aon = AON; p_hold = HOLD;
  end

  // Case helpers

  task automatic clocks(input int n);
    repeat (n) @(posedge CLK);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    release_count = 0;
    freq_rises = 0;
    freq_falls = 0;
    for (int i = 0; i < 8; i++) rises_after[i] = 0;
    COMP = 1'b0;
  endtask

  task automatic end_case();
    string verdict;
    verdict = "pass";
    if (case_failures != 0) verdict = $sformatf("miss, %0d checks", case_failures);
    $display("case %s: %s (M %0d, MF %0d, N1 %0d, N2 %0d, ERR %0d, QV %0d)", case_name,
             verdict, M, MF, N1, N2, ERR, QV);
  endtask

  // START is asynchronous, so it is raised between clock edges.
  int start_cycle = 0;

  task automatic pulse_start();
    #7.1 START = 1'b1;
    start_cycle = cycle;
    #200.0 START = 1'b0;
  endtask

  task automatic start_and_wait(input int limit_clocks, output bit finished);
    pulse_start();
    finished = 1'b0;
    for (int i = 0; i < limit_clocks && !finished; i++) begin
      @(posedge CLK);
      if (DONE && !BUSY) finished = 1'b1;
    end
  endtask

  task automatic measure(input string name, input int div, input bit nsel, input bit qen,
                         input bit expect_err, input int exp_n1, input int exp_n2);
    begin_case(name);
    measure_checks(div, nsel, qen, expect_err, exp_n1, exp_n2, 4 * div);
    end_case();
  endtask

  task automatic measure_checks(input int div, input bit nsel, input bit qen, input bit expect_err,
                                input int exp_n1, input int exp_n2, input int idle_clocks);
    bit  finished;
    int  n;
    real m_ref, mf_ref;
    DIV = div; NSEL = nsel; QEN = qen; TMODE = 1'b0;
    if (idle_clocks > 0) begin
      t_drv_rise = -1;
      clocks(idle_clocks);
    end
    start_and_wait(200000, finished);
    check(finished, "DONE never rose");
    check(ERR == expect_err, $sformatf("ERR %0d", ERR));
    if (!expect_err && finished) begin
      n = nsel ? 64 : 16;
      m_ref  = ref_clocks(1'b0, n);
      mf_ref = ref_clocks(1'b1, n);
      check(within_one(M, m_ref), $sformatf("M %0d, reference %.3f", M, m_ref));
      check(within_one(MF, mf_ref), $sformatf("MF %0d, reference %.3f", MF, mf_ref));
      if (qen) begin
        check(N1 == exp_n1, $sformatf("N1 %0d, expected %0d", N1, exp_n1));
        check(N2 == exp_n2, $sformatf("N2 %0d, expected %0d", N2, exp_n2));
        check(N1 == rises_after[3] && N2 == rises_after[4], "N1 or N2 against the model's own edges");
      end
      check(QV == (qen && exp_n2 >= 2), $sformatf("QV %0d", QV));
    end
  endtask

  // Clocks from each count's last edge to DONE. The frequency count ends on the later of
  // M's and MF's last edges, the Q count two drive periods after its last rising edge.
  function automatic real f_end_lag(input int n);
    real edge_time [2048];
    real last_edge;
    int  edges, start, first_rise, first_fall;
    for (int i = 0; i < freq_rises; i++) begin
      edge_time[2 * i] = freq_rise[i];
      if (i < freq_falls) edge_time[2 * i + 1] = freq_fall[i];
    end
    edges = freq_rises + freq_falls;
    start = -1;
    for (int k = 2; k < edges; k++)
      if (start < 0 && edge_time[k] >= release_time[2] + 100 * CLK_NS) start = k;
    first_rise = (start % 2 == 0) ? start : start + 1;
    first_fall = (start % 2 == 1) ? start : start + 1;
    if (start < 0 || first_rise + 2 * n >= edges || first_fall + 2 * n >= edges) return -1000.0;
    last_edge = edge_time[first_rise + 2 * n];
    if (edge_time[first_fall + 2 * n] > last_edge) last_edge = edge_time[first_fall + 2 * n];
    return (done_ns - last_edge) / CLK_NS;
  endfunction

  function automatic real q_end_lag(input int index);
    return (done_ns - last_rise[index]) / CLK_NS - 2 * DIV;
  endfunction

  // Waits for DONE after an abort, by clock count
  task automatic wait_done(input int limit_clocks, output bit finished);
    finished = 1'b0;
    for (int i = 0; i < limit_clocks && !finished; i++) begin
      @(posedge CLK);
      if (DONE && !BUSY) finished = 1'b1;
    end
  endtask

  // Bookkeeping of the stand-in between two measurements of one case
  task automatic next_measurement();
    release_count = 0;
    freq_rises = 0;
    freq_falls = 0;
    for (int i = 0; i < 8; i++) rises_after[i] = 0;
  endtask

  // EN dropped mid-measurement: DONE, ERR and sleep within a few clocks
  task automatic drop_en(output int en_fall);
    bit finished;
    #4.0 EN = 1'b0;
    en_fall = cycle;
    wait_done(100, finished);
    check(finished, "DONE never rose after EN fell");
    // two of these clocks clamp the core (PHI2 falls, PHI1D rises) before it sleeps
    check(t_done_rise - en_fall <= 8, $sformatf("DONE %0d clocks after EN fell", t_done_rise - en_fall));
    clocks(2);
  endtask

  // A measurement with Q at DIV 50, N = 16, started after four idle drive periods
  task automatic start_q_measurement(input int exc_len, input int settle_len);
    EXC_LEN = exc_len; SETTLE_LEN = settle_len;
    DIV = 9'd50; NSEL = 1'b0; QEN = 1'b1; TMODE = 1'b0;
    clocks(4 * 50);
    pulse_start();
  endtask

  // EN back, and a measurement whose prime waits for the quiet count from quiet_from
  task automatic restart_after_abort(input int quiet_from, input string from_what);
    int quiet_end;
    quiet_end = quiet_from + (16 << 2) * 50;
    #4.0 EN = 1'b1;
    clocks(3);
    next_measurement();
    measure_checks(50, 0, 1, 0, 40, 10, 0);
    check(t_first_phi1 >= quiet_end && t_first_phi1 <= quiet_end + DIV + 3,
          $sformatf("prime's PHI1 %0d clocks after %s, quiet count %0d clocks",
                    t_first_phi1 - quiet_from, from_what, quiet_end - quiet_from));
  endtask

  // Serial read-out, one bit per SCK rising edge, sampled before each edge
  task automatic shift_out(output logic [51:0] word);
    for (int i = 51; i >= 0; i--) begin
      #300.0 word[i] = SDO;
      SCK = 1'b1; #300.0;
      SCK = 1'b0;
    end
  endtask

  task automatic test_mode(input string name, input bit high_tone, input bit tone_present);
    bit          finished;
    logic [51:0] word;
    int          ready_cycle, first_edge_ns;
    begin_case(name);
    DIV = 9'd50; NSEL = 1'b1; QEN = 1'b0; TMODE = 1'b1;
    comp_kind = tone_present ? KIND_TONE : KIND_SILENT;
    period_ns = 1000.0; high_ns = 500.0;
    tone_pass = '{1'b1, 1'b1, high_tone};
    tone_delay_ns = 20000.0;
    t_drv_rise = -1;
    clocks(200);
    start_and_wait(40000, finished);
    check(finished, "DONE never rose");
    if (tone_present) begin
      check(!ERR, "ERR with the tone applied 20 us after READY, noise before it");
      check(M == 16'd800, $sformatf("M %0d, expected 800", M));
      check(MF == 16'd800, $sformatf("MF %0d, expected 800", MF));
      check(N1 >= 10'd31 && N1 <= 10'd33, $sformatf("N1 %0d, expected 32 +- 1", N1));
      if (high_tone) check(N2 >= 10'd31 && N2 <= 10'd33, $sformatf("N2 %0d, expected 32 +- 1", N2));
      else           check(N2 == 10'd0, $sformatf("N2 %0d, expected 0", N2));
      check(QV == high_tone, $sformatf("QV %0d", QV));
      clocks(10);
      shift_out(word);
      check(word == {M, MF, N1, N2}, $sformatf("SDO read %h, outputs %h", word, {M, MF, N1, N2}));
      check(SDO == 1'b0, "SDO not empty after 52 bits");
    end else begin
      check(ERR, "no ERR without a tone");
    end
    TMODE = 1'b0;
    comp_kind = KIND_RING;
    end_case();
  endtask

  // Cases

  bit finished;

  initial begin
    #53.0 RST_N = 1'b1;
    clocks(20);

    // drive at 1 MHz, resonance 0.1% above and below
    period_ns = 1000.0 / 1.001; high_ns = period_ns / 2.0;
    measure("resonance_above", 50, 0, 0, 0, 0, 0);
    period_ns = 1000.0 * 1.001; high_ns = period_ns / 2.0;
    measure("resonance_below", 50, 0, 0, 0, 0, 0);

    period_ns = 1000.0 / 1.000974;
    high_ns = period_ns / 2.0 + CLK_NS;
    measure("duty_plus_one_clock", 50, 0, 0, 0, 0, 0);
    high_ns = period_ns / 2.0 - CLK_NS;
    measure("duty_minus_one_clock", 50, 0, 0, 0, 0, 0);

    high_ns = period_ns / 2.0;
    chatter_rise = 6; chatter_fall = 9;
    measure("chatter_burst", 50, 0, 0, 0, 0, 0);
    chatter_rise = -1; chatter_fall = -1;

    chirp = 0.003;
    measure("period_chirp", 50, 0, 0, 0, 0, 0);
    chirp = 0.0;

    high_ns = 0.2 * period_ns;
    measure("duty_20_percent", 50, 0, 0, 1, 0, 0);
    high_ns = period_ns / 2.0;

    measure("n16", 50, 0, 0, 0, 0, 0);
    measure("n64", 50, 1, 0, 0, 0, 0);

    // out-of-range DIV: ERR, and nothing starts
    for (int i = 0; i < 2; i++) begin
      int   bad_div;
      logic done_before;
      bad_div = (i == 0) ? 24 : 501;
      done_before = DONE;
      begin_case($sformatf("div_%0d", bad_div));
      monitor_on = 1'b0;
      DIV = bad_div;
      clocks(10);
      check(ERR, "ERR low with DIV out of range");
      pulse_start();
      for (int k = 0; k < 3000; k++) begin
        @(negedge CLK);
        if (BUSY || PHI1 || !PHI1D || PHI2 || PHIAZ || DONE != done_before || DRV) begin
          check(1'b0, "something started");
          k = 3000;
        end
      end
      DIV = 9'd50;
      clocks(10);
      check(!ERR, "ERR stuck after DIV came back");
      monitor_on = 1'b1;
      end_case();
    end

    EXC_LEN = 3'd1; SETTLE_LEN = 3'd2;
    period_ns = 2.5 * 1000.0 / 1.0004; high_ns = period_ns / 2.0;
    measure("div125_short_lengths", 125, 1, 0, 0, 0, 0);
    EXC_LEN = 3'd0; SETTLE_LEN = 3'd0;
    period_ns = 1000.0 / 1.000974; high_ns = period_ns / 2.0;

    cycles_tap = '{80, 40, 10};
    measure("q_windows", 50, 0, 1, 0, 40, 10);
    chatter_rise = 3;
    measure("q_chatter", 50, 0, 1, 0, 40, 10);
    chatter_rise = -1;
    // N1 of 61 periods at N = 16 (the reference case at CINT = 2) is longer than the
    // frequency count's 2(N + 4) limit, which must not apply to the Q counts
    cycles_tap = '{80, 61, 9};
    measure("q_n1_beyond_freq_limit", 50, 0, 1, 0, 61, 9);
    cycles_tap = '{12, 40, 10};
    measure("ring_down_too_short", 50, 0, 0, 1, 0, 0);
    cycles_tap = '{80, 12, 1};
    measure("q_n2_below_two", 50, 0, 1, 0, 12, 1);
    cycles_tap = '{80, 5, 0};
    measure("q_n2_zero", 50, 1, 1, 0, 5, 0);
    cycles_tap = '{80, 40, 10};

    comp_kind = KIND_RANDOM;
    measure("random_edges", 50, 0, 1, 1, 0, 0);
    random_min = 1; random_span = 2;
    measure("dense_noise", 50, 0, 0, 1, 0, 0);
    random_min = 3; random_span = 40;
    comp_kind = KIND_SILENT;
    measure("absent_comp", 50, 0, 0, 1, 0, 0);
    comp_kind = KIND_RING;

    test_mode("testmode_low_tone", 1'b0, 1'b1);
    test_mode("testmode_high_tone", 1'b1, 1'b1);
    test_mode("testmode_no_tone", 1'b0, 1'b0);

    // a good measurement right after the failures
    measure("recover_after_err", 50, 0, 1, 0, 40, 10);

    // Power, wake, HOLD and the end of a measurement

    period_ns = 1000.0 / 1.000974; high_ns = period_ns / 2.0;
    cycles_tap = '{80, 40, 10};

    begin_case("aon_wake_hold");
    measure_checks(50, 0, 0, 0, 0, 0, 2000);
    check(t_aon_rise - start_cycle >= 1 && t_aon_rise - start_cycle <= 4,
          $sformatf("AON rose %0d clocks after START", t_aon_rise - start_cycle));
    check(t_first_phi1 - t_aon_rise >= wake_clocks && t_first_phi1 - t_aon_rise <= wake_clocks + DIV + 3,
          $sformatf("prime's PHI1 %0d clocks after AON, wake %0d", t_first_phi1 - t_aon_rise, wake_clocks));
    check(t_hold_rise - t_aon_rise >= wake_clocks && t_hold_rise - t_aon_rise <= wake_clocks + 2,
          $sformatf("HOLD rose %0d clocks after AON", t_hold_rise - t_aon_rise));
    check(t_first_phi1 > t_hold_rise && t_first_phi1 - t_hold_rise <= DIV + 1,
          $sformatf("prime's PHI1 %0d clocks after HOLD", t_first_phi1 - t_hold_rise));
    check(t_aon_fall == t_done_rise && t_hold_fall == t_done_rise, "AON or HOLD did not fall with DONE");
    check(!AON && !HOLD, "AON or HOLD high after DONE");
    end_case();

    // a settle of 64 periods would outlast the count of 16 by far
    begin_case("done_at_freq_end");
    SETTLE_LEN = 3'd2;
    measure_checks(50, 0, 0, 0, 0, 0, 4 * 50);
    SETTLE_LEN = 3'd0;
    begin
      real lag;
      lag = f_end_lag(16);
      check(lag > 0.0 && lag <= 10.0, $sformatf("DONE %.1f clocks after the count's last edge", lag));
      check(t_done_rise - t_phi1d_rise <= 3, "DONE more than 3 clocks after PHI1D returned");
    end
    end_case();

    begin_case("done_at_n2_end");
    measure_checks(50, 0, 1, 0, 40, 10, 4 * 50);
    begin
      real lag;
      lag = q_end_lag(4);
      check(lag > 0.0 && lag <= 10.0, $sformatf("DONE %.1f clocks after two silent periods", lag));
    end
    end_case();

    // START straight after DONE: the next prime waits for 64 drive periods from the last
    // release, which outlasts the wake here
    begin_case("start_after_done");
    EXC_LEN = 3'd2; SETTLE_LEN = 3'd2;
    measure_checks(50, 0, 1, 0, 40, 10, 4 * 50);
    begin
      int last_release_at, quiet_end;
      last_release_at = t_phi1d_fall;
      quiet_end = last_release_at + (16 << 2) * 50;
      next_measurement();
      measure_checks(50, 0, 1, 0, 40, 10, 0);
      check(t_aon_rise - start_cycle <= 4, "AON late at a START in the quiet count");
      check(t_aon_rise + wake_clocks < quiet_end, "the case does not hold the excitation past the wake");
      check(t_hold_rise >= quiet_end, $sformatf("HOLD %0d clocks before the quiet count ended",
                                                quiet_end - t_hold_rise));
      check(t_first_phi1 >= quiet_end && t_first_phi1 <= quiet_end + DIV + 3,
            $sformatf("prime's PHI1 %0d clocks after the last release, quiet count %0d clocks",
                      t_first_phi1 - last_release_at, quiet_end - last_release_at));
    end
    EXC_LEN = 3'd0; SETTLE_LEN = 3'd0;
    end_case();

    // EN dropped in the frequency step's excitation: the quiet count runs from the abort
    begin_case("en_drop_in_excitation");
    start_q_measurement(2, 2);
    begin
      int  abort_at, prime_release, en_fall;
      repeat (2) @(posedge PHI1);
      prime_release = t_phi1d_fall;
      clocks(10 * 50);
      drop_en(en_fall);
      check(ERR && !QV && !AON && !HOLD && !PHI1, "ERR low, or QV, AON, HOLD or PHI1 high after the abort");
      abort_at = t_phi1_fall;
      check(abort_at >= en_fall, "PHI1 fell before EN");
      check(prime_release + (16 << 2) * 50 < abort_at, "the prime's quiet count had not ended at the abort");
      restart_after_abort(abort_at, "the abort");
    end
    EXC_LEN = 3'd0; SETTLE_LEN = 3'd0;
    end_case();

    // EN dropped in the N1 count: the quiet count runs from that step's release
    begin_case("en_drop_in_count");
    start_q_measurement(0, 2);
    begin
      int  q1_release, en_fall;
      repeat (3) @(negedge PHI1D);
      clocks(5 * 50);
      q1_release = t_phi1d_fall;
      drop_en(en_fall);
      check(ERR && !QV && !AON && !HOLD, "ERR low, or QV, AON or HOLD high after the abort");
      restart_after_abort(q1_release, "the N1 release");
    end
    SETTLE_LEN = 3'd0;
    end_case();

    // RST_N in the frequency step's excitation. A reset clears the quiet count, so the
    // datasheet asks for 16 x 2^SETTLE_LEN drive periods from the reset to the next START.
    begin_case("reset_in_excitation");
    start_q_measurement(2, 2);
    begin
      int reset_at;
      repeat (2) @(posedge PHI1);
      clocks(10 * 50);
      // the divider restarts at the reset, so its first period is not checked
      monitor_on = 1'b0;
      #4.0 RST_N = 1'b0;
      reset_at = cycle;
      #30.0 RST_N = 1'b1;
      check(!PHI1 && !AON && !BUSY, "PHI1, AON or BUSY high after the reset");
      @(negedge DRV);
      @(posedge CLK);
      t_drv_rise = -1;
      monitor_on = 1'b1;
      clocks((16 << 2) * 50);
      next_measurement();
      measure_checks(50, 0, 1, 0, 40, 10, 0);
      check(t_first_phi1 - reset_at >= (16 << 2) * 50,
            $sformatf("prime's PHI1 %0d clocks after the reset stopped the drive, quiet count %0d clocks",
                      t_first_phi1 - reset_at, (16 << 2) * 50));
    end
    EXC_LEN = 3'd0; SETTLE_LEN = 3'd0;
    end_case();

    // EN dropped at the end of the test mode's N2 count: AON falls only once the core is clamped
    begin_case("en_drop_in_test_count");
    begin
      int en_fall;
      DIV = 9'd50; NSEL = 1'b1; QEN = 1'b0; TMODE = 1'b1;
      comp_kind = KIND_TONE;
      period_ns = 1000.0; high_ns = 500.0;
      tone_pass = '{1'b1, 1'b1, 1'b1};
      tone_delay_ns = 20000.0;
      t_drv_rise = -1;
      clocks(200);
      pulse_start();
      wait (TAP == 2'd2);
      clocks(2 * 50 + 5 * 50);
      check(PHI2 && !PHI1D, "the N2 count of the test mode is not released");
      drop_en(en_fall);
      check(ERR && !AON, "ERR low or AON high after the abort");
      TMODE = 1'b0;
      comp_kind = KIND_RING;
      period_ns = 1000.0 / 1.000974; high_ns = period_ns / 2.0;
      #4.0 EN = 1'b1;
      clocks(3);
    end
    end_case();

    // START while EN is low, and a START whose edge comes before EN rises, are ignored
    begin_case("start_while_en_low");
    clocks(2000);
    EN = 1'b0;
    clocks(10);
    begin
      logic done_before, err_before;
      done_before = DONE;
      err_before = ERR;
      for (int attempt = 0; attempt < 2; attempt++) begin
        #7.1 START = 1'b1;
        if (attempt == 1) #100.0 EN = 1'b1;
        #200.0 START = 1'b0;
        for (int k = 0; k < 3000; k++) begin
          @(negedge CLK);
          if (BUSY || AON || HOLD || PHI1 || !PHI1D || DONE != done_before || ERR != err_before) begin
            check(1'b0, $sformatf("START %0d started something", attempt));
            k = 3000;
          end
        end
      end
    end
    measure_checks(50, 0, 1, 0, 40, 10, 4 * 50);
    end_case();

    $display("bench end");
    $display("failures = %0d", failures);
    $finish;
  end

  // Bench time-out by clock count
  initial begin
    repeat (3000000) @(posedge CLK);
    $display("bench timed out");
    $fatal(1);
  end

endmodule
