`timescale 1ns/1ps

// Reset test of the sequencer: RST_N in every state, and no unknown output from then on.
module puf_ctrl_reset_tb;

  localparam int  WAIT_RAMP      = 96;
  localparam int  DIS_CYCLES     = 64;
  localparam int  WAKE_CYCLES    = 8;
  localparam int  RESET_CYCLES   = 3;
  localparam int  RELEASE_CYCLES = DIS_CYCLES + WAKE_CYCLES + 8;
  localparam int  START_CYCLES   = WAKE_CYCLES + DIS_CYCLES + 6;   // PWRUP to the ramp from idle
  localparam int  USE_CYCLES     = START_CYCLES + WAIT_RAMP + 48 + 272 + 20;
  localparam int  TARGETS        = 17;
  localparam int  STATES         = 12;
  localparam int  PINS           = 32;
  localparam real PERIOD         = 20.0;

  // DUT AND ARRAY
  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;
  logic        PWRUP = 1'bx;
  logic        TM = 1'bx;
  logic        SCAN_IN = 1'bx;
  wire  [15:0] Q;
  wire         SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR;
  wire  [3:0]  ROW;
  wire  [15:0] D;

  puf_ctrl #(.WAIT_RAMP(WAIT_RAMP), .DIS_CYCLES(DIS_CYCLES), .WAKE_CYCLES(WAKE_CYCLES)) dut (
    .CLK(CLK), .RST_N(RST_N), .PWRUP(PWRUP), .TM(TM), .SCAN_IN(SCAN_IN), .Q(Q),
    .SCAN_OUT(SCAN_OUT), .SCAN_VALID(SCAN_VALID), .DONE(DONE), .FAIL(FAIL),
    .HDR_ON(HDR_ON), .DIS(DIS), .WL_PARK(WL_PARK), .SLEEP(SLEEP), .HOLD_EN(HOLD_EN), .ACLK(ACLK),
    .RD(RD), .WR(WR), .ROW(ROW), .D(D)
  );

  puf_array array (
    .HDR_ON(HDR_ON), .DIS(DIS), .WL_PARK(WL_PARK), .SLEEP(SLEEP), .HOLD_EN(HOLD_EN), .ACLK(ACLK),
    .RD(RD), .WR(WR), .ROW(ROW), .D(D), .Q(Q)
  );

  // CLOCK
  // The clock stands still until the power-on reset is asserted, and again in one hold.
  bit clock_run = 1'b0;

  always begin
    #(PERIOD / 2);
    if (clock_run)
      CLK = ~CLK;
  end

  // TESTER INPUTS
  // Under reset the tester's pins are unknown for the first cycles, as at power-on; SCAN_IN
  // toggles otherwise, so that test mode writes ones and zeros.
  bit inputs_unknown = 1'b1;
  bit scan_level = 1'b0;

  always @(negedge CLK) begin
    scan_level = ~scan_level;
    SCAN_IN = inputs_unknown ? 1'bx : scan_level;
  end

  // OUTPUT WATCH
  wire [PINS-1:0] outputs = {SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR,
                             ROW, D};

  string           pin_names [PINS - 20] = '{"WR", "RD", "ACLK", "HOLD_EN", "SLEEP", "WL_PARK", "DIS", "HDR_ON",
                                             "FAIL", "DONE", "SCAN_VALID", "SCAN_OUT"};
  bit              watching = 1'b0;
  logic [PINS-1:0] unknown_seen = '0;
  string           trial_name = "power_on";

  function automatic string pin_name(input int index);
    if (index < 16)
      return $sformatf("D[%0d]", index);
    if (index < 20)
      return $sformatf("ROW[%0d]", index - 16);
    return pin_names[index - 20];
  endfunction

  // Every value that any output takes is looked at, glitches of zero width included.
  task automatic look();
    for (int index = 0; index < PINS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown_seen[index]) begin
        unknown_seen[index] = 1'b1;
        $display("UNKNOWN %s: %s is %b at %0.3f ns (state %s)", trial_name, pin_name(index),
                 outputs[index], $realtime, dut.state.name());
      end
  endtask

  always @(outputs or CLK or RST_N)
    if (watching)
      look();

  // COVERAGE
  string state_names [STATES] = '{"DISCHARGE", "IDLE", "RAMP", "WB_READ", "WB_WRITE", "WB_VERIFY",
                                  "OUT_READ", "OUT_SHIFT", "IN_WRITE", "PASS_END", "HOLD", "WAKE"};
  int    state_resets [STATES];
  int    trials = 0;
  int    targets_missed = 0;
  int    unknown_total = 0;
  string reset_state = "";
  bit    target_ok;
  string target_why;
  int    waited;

  // Polls once a cycle, 1 ns after the rising edge, for at most limit cycles.
  `define REACH(condition, limit, why) \
    begin \
      waited = 0; \
      while (!((condition) === 1'b1) && waited < (limit)) begin \
        @(posedge CLK); \
        #1; \
        waited++; \
      end \
      if (!((condition) === 1'b1) && target_ok) begin \
        target_ok = 1'b0; \
        target_why = why; \
      end \
    end

  function automatic bit in_state(input string name);
    return dut.state.name() == name;
  endfunction

  task automatic clocks(input int count);
    repeat (count) @(posedge CLK);
    #1;
  endtask

  // SEQUENCES
  // PWRUP low from anywhere ends in idle, through the wake-up and the discharge where they apply.
  task automatic to_idle();
    PWRUP = 1'b0;
    TM = 1'b0;
    `REACH(in_state("IDLE") && SLEEP === 1'b1, WAKE_CYCLES + DIS_CYCLES + 20, "idle not reached with PWRUP low")
  endtask

  task automatic start_use(input bit test);
    to_idle();
    @(posedge CLK);
    #3;
    TM = test;
    PWRUP = 1'b1;
  endtask

  // TARGETS
  string target_names [TARGETS] = '{"discharge", "idle", "ramp_asleep", "ramp_awake", "wb_read",
                                    "wb_write", "wb_verify", "out_read", "out_shift", "hold",
                                    "hold_stopped", "wake_from_hold", "wake_from_ramp",
                                    "test_read", "test_shift", "test_write", "pass_end"};

  // Drives the pins until the controller is in the target, and leaves it 1 ns after a rising edge.
  task automatic reach(input int target);
    case (target)
      0: begin
        start_use(1'b0);
        `REACH(in_state("HOLD"), USE_CYCLES, "no hold before the discharge")
        PWRUP = 1'b0;
        `REACH(in_state("DISCHARGE"), WAKE_CYCLES + 4, "no discharge after PWRUP low")
        clocks(20);
      end
      1: begin
        to_idle();
        clocks(5);
      end
      2: begin
        start_use(1'b0);
        `REACH(in_state("RAMP"), START_CYCLES, "no ramp")
        clocks(30);
      end
      3: begin
        start_use(1'b0);
        `REACH(in_state("RAMP") && SLEEP === 1'b0, START_CYCLES + WAIT_RAMP, "no ramp with the periphery awake")
      end
      4: begin
        start_use(1'b0);
        `REACH(in_state("WB_READ") && ROW == 4'd5, USE_CYCLES, "no write-back read of row 5")
      end
      5: begin
        start_use(1'b0);
        `REACH(in_state("WB_WRITE") && ROW == 4'd5, USE_CYCLES, "no write-back write of row 5")
      end
      6: begin
        start_use(1'b0);
        `REACH(in_state("WB_VERIFY") && ROW == 4'd5, USE_CYCLES, "no write-back verify of row 5")
      end
      7: begin
        start_use(1'b0);
        `REACH(in_state("OUT_READ") && ROW == 4'd3, USE_CYCLES, "no shift-out read of row 3")
      end
      8: begin
        start_use(1'b0);
        `REACH(in_state("OUT_SHIFT") && ROW == 4'd3, USE_CYCLES, "no shift-out of row 3")
        clocks(6);
      end
      9, 10: begin
        start_use(1'b0);
        `REACH(in_state("HOLD") && DONE === 1'b1, USE_CYCLES, "no hold")
        clocks(10);
      end
      11: begin
        start_use(1'b0);
        `REACH(in_state("HOLD"), USE_CYCLES, "no hold before the wake-up")
        clocks(5);
        PWRUP = 1'b0;
        `REACH(in_state("WAKE"), 6, "no wake-up from the hold")
        clocks(2);
      end
      // PWRUP is high again inside the wake-up, which must still end in the discharge
      12: begin
        start_use(1'b0);
        `REACH(in_state("RAMP"), START_CYCLES, "no ramp before the wake-up")
        clocks(5);
        PWRUP = 1'b0;
        `REACH(in_state("WAKE"), 6, "no wake-up from the ramp")
        PWRUP = 1'b1;
        clocks(2);
      end
      13: begin
        start_use(1'b1);
        `REACH(in_state("OUT_READ") && ROW == 4'd2, USE_CYCLES, "no test-mode read of row 2")
      end
      14: begin
        start_use(1'b1);
        `REACH(in_state("OUT_SHIFT") && ROW == 4'd2, USE_CYCLES, "no test-mode shift of row 2")
        clocks(4);
      end
      15: begin
        start_use(1'b1);
        `REACH(in_state("IN_WRITE") && ROW == 4'd2, USE_CYCLES, "no test-mode write of row 2")
      end
      16: begin
        start_use(1'b1);
        `REACH(in_state("PASS_END"), USE_CYCLES, "no end of the first test pass")
      end
      default: begin
        target_ok = 1'b0;
        target_why = "no such target";
      end
    endcase
  endtask

  // TRIALS
  task automatic end_trial();
    int count;
    count = $countones(unknown_seen);
    unknown_total += count;
    trials++;
    $display("TRIAL %s %s %0d", trial_name, reset_state, count);
    if (!target_ok) begin
      targets_missed++;
      $display("MISSED %s: %s", trial_name, target_why);
    end
  endtask

  // RST_N is asserted with CLK high (3 ns after a rising edge) or low (1 ns after a falling edge,
  // inside the second half of an access cycle), and released in the same half of the cycle. PWRUP
  // is low at release after a reset with CLK high and high after one with CLK low.
  task automatic reset_trial(input int target, input bit clock_low);
    trial_name = {target_names[target], clock_low ? "_clock_low" : "_clock_high"};
    unknown_seen = '0;
    target_ok = 1'b1;
    target_why = "";
    reach(target);

    if (clock_low) begin
      @(negedge CLK);
      #1;
    end else begin
      #2;
    end
    if (target == 10) begin
      clock_run = 1'b0;
      #(2 * PERIOD);
    end

    reset_state = dut.state.name();
    for (int s = 0; s < STATES; s++)
      if (reset_state == state_names[s])
        state_resets[s]++;
    RST_N = 1'b0;
    inputs_unknown = 1'b1;
    PWRUP = 1'bx;
    TM = 1'bx;
    if (target == 10) begin
      #(25 * PERIOD);
      clock_run = 1'b1;
    end

    repeat (RESET_CYCLES) @(posedge CLK);
    #1;
    inputs_unknown = 1'b0;
    PWRUP = clock_low;
    TM = 1'b0;
    @(posedge CLK);
    if (clock_low) begin
      @(negedge CLK);
      #3;
    end else begin
      #2;
    end
    RST_N = 1'b1;
    clocks(RELEASE_CYCLES);
    end_trial();
  endtask

  // POWER-ON
  // RST_N and the tester's pins start unknown with CLK stopped; the reset is asserted before the
  // first clock edge and must set every output on its own.
  task automatic power_on_trial();
    trial_name = "power_on";
    target_ok = 1'b1;
    reset_state = "unknown";
    #5;
    RST_N = 1'b0;
    #0.001;
    watching = 1'b1;
    look();
    #(5 * PERIOD);
    clock_run = 1'b1;
    repeat (RESET_CYCLES) @(posedge CLK);
    #1;
    inputs_unknown = 1'b0;
    PWRUP = 1'b0;
    TM = 1'b0;
    @(posedge CLK);
    #2 RST_N = 1'b1;
    clocks(RELEASE_CYCLES);
    end_trial();
  endtask

  // WATCHDOG
  // A run that does not finish prints no summary, so the bench that reads the log fails.
  initial begin
    #(20ms);
    $display("WATCHDOG: reset test still running at 20 ms");
    $finish(1);
  end

  // MAIN
  initial begin
    int reached;
    for (int s = 0; s < STATES; s++)
      state_resets[s] = 0;

    power_on_trial();
    for (int target = 0; target < TARGETS; target++)
      for (int clock_low = 0; clock_low < 2; clock_low++)
        reset_trial(target, clock_low == 1);

    reached = 0;
    for (int s = 0; s < STATES; s++)
      if (state_resets[s] > 0) begin
        reached++;
        $display("STATE %s reset %0d", state_names[s], state_resets[s]);
      end else begin
        $display("STATE %s missed", state_names[s]);
      end
    // a state added to the sequencer and not to the list above counts as missed
    $display("reset test: %0d trials, %0d targets missed, %0d of %0d states reached, %0d unknown outputs",
             trials, targets_missed, reached, dut.state.num(), unknown_total);
    $finish(0);
  end

endmodule
