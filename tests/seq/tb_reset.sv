`timescale 1ns/1ps

// Reset test: every output bit must be known from reset onwards

module tb_reset;

  logic        CLK = 1'b0, RST_N = 1'b1, EN = 1'b1, START = 1'b0, TMODE = 1'b0, QEN = 1'b1, NSEL = 1'b0;
  logic [8:0]  DIV = 9'd50;
  logic [2:0]  EXC_LEN = 3'd0, SETTLE_LEN = 3'd0;
  logic        SCK = 1'b0, COMP = 1'b0;
  logic        PHI1, PHI1D, PHI2, PHIAZ, PHIAZ2, DRV, AON, HOLD, BUSY, READY, DONE, ERR, QV, SDO;
  logic [1:0]  TAP;
  logic [15:0] M, MF;
  logic [9:0]  N1, N2;

  daerc_sequencer dut (.*);

  always #10.0 CLK = ~CLK;

  // free-running comparator at 1.0009 MHz, not locked to the clock
  initial begin
    #333.3;
    forever begin
      COMP = 1'b1; #499.55;
      COMP = 1'b0; #499.55;
    end
  end

  logic [67:0] outputs, unknown_seen;
  bit          sampling = 1'b0;

  assign outputs = {PHI1, PHI1D, PHI2, PHIAZ, PHIAZ2, TAP, DRV, AON, HOLD, BUSY, READY, DONE,
                    ERR, QV, M, MF, N1, N2, SDO};

  always @(negedge CLK)
    if (sampling)
      for (int i = 0; i < 68; i++)
        if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;

  task automatic pulse_start();
    #7.1 START = 1'b1;
    #200.0 START = 1'b0;
  endtask

  initial begin
    unknown_seen = '0;
    #35.0 RST_N = 1'b0;
    @(posedge CLK);
    #1.0 sampling = 1'b1;
    repeat (5) @(posedge CLK);
    #3.0 RST_N = 1'b1;

    repeat (20) @(posedge CLK);
    pulse_start();
    repeat (12000) @(posedge CLK);

    TMODE = 1'b1;
    pulse_start();
    wait (DONE || ERR);
    repeat (5000) @(posedge CLK);
    for (int i = 0; i < 52; i++) begin
      #300.0 SCK = 1'b1;
      #300.0 SCK = 1'b0;
    end
    repeat (100) @(posedge CLK);

    // reset again in the middle of a measurement
    TMODE = 1'b0;
    pulse_start();
    repeat (3000) @(posedge CLK);
    #4.0 RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    #4.0 RST_N = 1'b1;
    repeat (3000) @(posedge CLK);

    // EN dropped in the middle of a measurement, then a START straight after its DONE
    pulse_start();
    repeat (4000) @(posedge CLK);
    #4.0 EN = 1'b0;
    for (int i = 0; i < 100 && !DONE; i++) @(posedge CLK);
    #4.0 EN = 1'b1;
    pulse_start();
    repeat (6000) @(posedge CLK);

    $display("reset bench end");
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
