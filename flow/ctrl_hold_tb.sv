`timescale 1ns/1ps

// Runs the flow's mapped controller through reset and one normal-mode use into the hold, and dumps its nets there.
module ctrl_hold_tb;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        PWRUP = 1'b1;
  logic        TM = 1'b0;
  logic        SCAN_IN = 1'b0;
  logic [15:0] Q;
  wire         SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR;
  wire  [3:0]  ROW;
  wire  [15:0] D;

  puf_ctrl dut (.*);

  // CLOCK
  logic running = 1'b1;
  always #10 if (running || CLK) CLK = ~CLK;

  // ARRAY STAND-IN
  // One latch a column keeps the last row written, so the verify read returns the written inverse.
  // Q is low while SLEEP is high, as the macro clamps it with VDDP off.
  logic [15:0] kept = 16'h5a3c;
  always_latch
    if (WR && !ACLK)
      kept <= D;
  assign Q = SLEEP ? 16'h0000 : kept;

  // SEQUENCE
  string dump_file;
  initial begin
    if (!$value$plusargs("dump=%s", dump_file)) begin
      $display("error: give the dump file as +dump=FILE");
      $fatal(1);
    end
    #55 RST_N = 1'b1;
    wait (DONE === 1'b1 && HOLD_EN === 1'b1);
    @(negedge CLK) running = 1'b0;
    #200;

    // Pins as the hold leaves them: every output but the hold's is low
    if ({SLEEP, HOLD_EN, HDR_ON, DONE, ACLK} !== 5'b11111 || ROW !== 4'h0 ||
        {FAIL, DIS, WL_PARK, RD, WR, SCAN_OUT, SCAN_VALID} !== 7'b0000000 || D !== 16'h0000) begin
      $display("error: pins at the hold: SLEEP %b HOLD_EN %b HDR_ON %b DONE %b ACLK %b ROW %h FAIL %b DIS %b WL_PARK %b RD %b WR %b SCAN_OUT %b SCAN_VALID %b D %h",
               SLEEP, HOLD_EN, HDR_ON, DONE, ACLK, ROW, FAIL, DIS, WL_PARK, RD, WR, SCAN_OUT, SCAN_VALID, D);
      $fatal(1);
    end
    $display("hold reached at %0t ps with CLK stopped low", $time);
    $dumpfile(dump_file);
    $dumpvars(1, dut);
    #1 $finish;
  end

  initial begin
    #20000;
    $display("error: no hold within 20 us");
    $fatal(1);
  end

endmodule
