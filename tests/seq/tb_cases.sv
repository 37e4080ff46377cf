`timescale 1ns/1ps

// Replay bench: the model's COMP edges from tests/cases/seq, checked against reduction.py's counts

module tb_cases;

  localparam real CLK_NS = 20.0;
  localparam int  LISTS  = 4;
  localparam int  EDGES  = 8192;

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

  // Case data

  string case_name, file_name, problem;
  int    line_number;
  int    pin_div, pin_nsel, pin_qen, pin_tmode, pin_exc_len, pin_settle_len;
  int    expect_m, expect_mf, expect_n1, expect_n2, expect_err, expect_qv;
  real   start_ns;
  int    lists;
  int    list_edges [LISTS];
  bit    list_initial [LISTS];
  real   edge_time [LISTS][EDGES];
  bit    edge_level [LISTS][EDGES];

  // Case file reader

  task automatic next_line(input int fd, output string line, output bit found);
    found = 1'b0;
    while (!found && !$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;
      if (line.len() > 0 && line.substr(0, 0) != "#" && line != "\n") found = 1'b1;
    end
  endtask

  task automatic read_case(input string path, output bit ok);
    int    fd, index, count, level, fields;
    bit    found;
    string line, name, rest;
    real   time_ns, last_ns;
    ok = 1'b0;
    problem = "";
    line_number = 0;
    lists = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      problem = "cannot open the case file";
      return;
    end

    next_line(fd, line, found);
    if (!found || $sscanf(line, "case %s", name) != 1) problem = "no case line";
    else case_name = name;

    if (problem == "") begin
      next_line(fd, line, found);
      if (!found || $sscanf(line, "pins div %d nsel %d qen %d tmode %d exc_len %d settle_len %d",
                            pin_div, pin_nsel, pin_qen, pin_tmode, pin_exc_len, pin_settle_len) != 6)
        problem = "no pins line";
    end

    if (problem == "") begin
      next_line(fd, line, found);
      if (!found || $sscanf(line, "expect m %d mf %d n1 %d n2 %d err %d qv %d",
                            expect_m, expect_mf, expect_n1, expect_n2, expect_err, expect_qv) != 6)
        problem = "no expect line";
    end

    if (problem == "") begin
      next_line(fd, line, found);
      if (!found || $sscanf(line, "start %f", start_ns) != 1) problem = "no start line";
    end

    // edge lists, each edge later than the one before and toggling COMP
    while (problem == "") begin
      next_line(fd, line, found);
      if (!found) problem = "no end line";
      else if (line == "end\n" || line == "end") break;
      else if ($sscanf(line, "list %d initial %d edges %d", index, level, count) != 3 ||
               index != lists || index >= LISTS || count < 0 || count > EDGES || level > 1)
        problem = "bad list line";
      else begin
        list_initial[index] = level;
        list_edges[index] = count;
        last_ns = 0.0;
        for (int k = 0; k < count && problem == ""; k++) begin
          next_line(fd, line, found);
          rest = "";
          fields = found ? $sscanf(line, "%f %d %s", time_ns, level, rest) : 0;
          if (fields != 2 || time_ns <= last_ns ||
              level != (k == 0 ? !list_initial[index] : !edge_level[index][k - 1]))
            problem = $sformatf("bad edge in list %0d", index);
          edge_time[index][k] = time_ns;
          edge_level[index][k] = level;
          last_ns = time_ns;
        end
        lists++;
      end
    end
    $fclose(fd);

    if (problem != "") problem = $sformatf("line %0d: %s", line_number, problem);
    else if ({case_name, ".case"} != file_name) problem = "case name differs from its file name";
    else if (lists != (pin_tmode ? 3 : 4)) problem = $sformatf("%0d edge lists", lists);
    else if (pin_div < 25 || pin_div > 500) problem = $sformatf("DIV %0d out of range", pin_div);
    else ok = 1'b1;
  endtask

  // Comparator replay after each release

  bit replaying = 1'b0;
  int release_index = 0;

  task automatic replay_release(input int list);
    real origin;
    bit  over;
    origin = $realtime;
    over = 1'b0;
    for (int k = 0; k < list_edges[list] && !over; k++) begin
      fork
        #(origin + edge_time[list][k] - $realtime);
        @(posedge PHI1D) over = 1'b1;
      join_any
      disable fork;
      if (!over) COMP = edge_level[list][k];
    end
  endtask

  initial forever begin
    @(negedge PHI1D);
    if (replaying && !TMODE) begin
      release_index++;
      if (release_index <= LISTS) replay_release(release_index - 1);
      if (!PHI1D) @(posedge PHI1D);
      #1.0 COMP = (release_index < LISTS) ? list_initial[release_index] : 1'b0;
    end
  end

  // Tester in test mode: the comparator's output at each tap from READY on, COMP
  // following the tap that the sequencer selects, and the second START

  logic [2:0] tap_level = 3'b000;

  task automatic replay_tap(input int tap, input real origin);
    bit over;
    over = 1'b0;
    for (int k = 0; k < list_edges[tap] && !over; k++) begin
      fork
        #(origin + edge_time[tap][k] - $realtime);
        @(negedge READY) over = 1'b1;
      join_any
      disable fork;
      if (!over) tap_level[tap] = edge_level[tap][k];
    end
  endtask

  initial forever begin
    real origin;
    @(posedge READY);
    origin = $realtime;
    if (replaying && TMODE)
      fork
        replay_tap(0, origin);
        replay_tap(1, origin);
        replay_tap(2, origin);
        begin
          #(start_ns) START = 1'b1;
          #200.0 START = 1'b0;
        end
      join
  end

  always @(tap_level, TAP, TMODE)
    if (TMODE) COMP = tap_level[TAP];

  // Cases

  int failures = 0;
  int cases = 0;

  task automatic clocks(input int n);
    repeat (n) @(posedge CLK);
  endtask

  // written out as an if, because Icarus returns an empty string from a ?: of strings
  function automatic string differs(input string what, input int value, input int expected);
    string text;
    text = "";
    if (expected >= 0 && value != expected) text = $sformatf(", %s %0d against %0d", what, value, expected);
    return text;
  endfunction

  int quiet_clocks = 0;

  task automatic run_case();
    bit    finished;
    int    limit, releases;
    string missed;

    DIV = pin_div; NSEL = pin_nsel; QEN = pin_qen; TMODE = pin_tmode;
    EXC_LEN = pin_exc_len; SETTLE_LEN = pin_settle_len;
    tap_level = {list_initial[2], list_initial[1], list_initial[0]};
    COMP = list_initial[0];
    release_index = 0;
    clocks(4 * pin_div);

    // every release at its longest, plus the wake, the last case's quiet count and the test
    // mode's tone
    limit = 4 * ((16 << pin_exc_len) + (16 << pin_settle_len) + 2 * (64 + 4) + 4) * pin_div +
            dut.WAKE_CLOCKS + quiet_clocks + 200000;
    replaying = 1'b1;
    #7.1 START = 1'b1;
    #200.0 START = 1'b0;
    finished = 1'b0;
    for (int i = 0; i < limit && !finished; i++) begin
      @(posedge CLK);
      if (DONE && !BUSY) finished = 1'b1;
    end
    replaying = 1'b0;
    releases = release_index;
    quiet_clocks = (16 << pin_settle_len) * pin_div;

    // M and MF must equal the reduction's exactly. The synchroniser delays both ends of a
    // count by the same two clocks, and the generator keeps every COMP edge 0.5 ns off
    // the clock edges and drops pulses that no clock edge samples, so no edge can go
    // either way.
    missed = "";
    if (!finished) missed = ", DONE never rose";
    else begin
      if (ERR !== expect_err[0]) missed = {missed, $sformatf(", ERR %0d against %0d", ERR, expect_err)};
      missed = {missed, differs("M", M, expect_m), differs("MF", MF, expect_mf),
                differs("N1", N1, expect_n1), differs("N2", N2, expect_n2)};
      if (QV !== expect_qv[0]) missed = {missed, $sformatf(", QV %0d against %0d", QV, expect_qv)};
      if (!pin_tmode && releases != ((pin_qen && !expect_err) ? 4 : 2))
        missed = {missed, $sformatf(", %0d releases", releases)};
    end

    if (missed == "") begin
      $display("case %s: pass (M %0d, MF %0d, N1 %0d, N2 %0d, ERR %0d, QV %0d)", case_name,
               M, MF, N1, N2, ERR, QV);
    end else begin
      failures++;
      $display("miss: %s: %s (M %0d, MF %0d, N1 %0d, N2 %0d, ERR %0d, QV %0d)", case_name,
               missed.substr(2, missed.len() - 1), M, MF, N1, N2, ERR, QV);
    end

    // a sequencer that never finished is reset for the next case
    if (!finished) begin
      RST_N = 1'b0;
      #53.0 RST_N = 1'b1;
    end
    TMODE = 1'b0;
    COMP = 1'b0;
    clocks(20);
  endtask

  initial begin
    string folder, line;
    int    index_fd;
    bit    found, ok;

    if (!$value$plusargs("cases=%s", folder)) folder = "tests/cases/seq";
    index_fd = $fopen({folder, "/cases.list"}, "r");
    if (index_fd == 0) begin
      $display("no case list in %s", folder);
      $fatal(1);
    end

    #53.0 RST_N = 1'b1;
    clocks(20);

    forever begin
      next_line(index_fd, line, found);
      if (!found) break;
      if ($sscanf(line, "%s", file_name) != 1) continue;
      cases++;
      case_name = file_name;
      problem = "";
      read_case({folder, "/", file_name}, ok);
      if (ok) run_case();
      else begin
        failures++;
        $display("miss: %s: case file %s, %s", case_name, file_name, problem);
      end
    end
    $fclose(index_fd);

    $display("cases = %0d", cases);
    $display("bench end");
    $display("failures = %0d", failures);
    $finish;
  end

  // Bench time-out by clock count
  initial begin
    repeat (100000000) @(posedge CLK);
    $display("bench timed out");
    $fatal(1);
  end

endmodule
