`timescale 1ns/1ps

module puf_ctrl_tb;

  localparam int  WAIT_RAMP   = 96;
  localparam int  DIS_CYCLES  = 64;
  localparam int  WAKE_CYCLES = 8;
  localparam int  STATES      = 12;
  localparam int  TRIGGERS    = 17;
  localparam real PERIOD      = 20.0;

  // wake-up and discharge ahead of a ramp from a long idle
  localparam int  REDISCHARGE_CYCLES = WAKE_CYCLES + DIS_CYCLES;

  // DUT AND ARRAY
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        PWRUP = 1'b0;
  logic        TM = 1'b0;
  logic        scan_drive = 1'b0;
  logic        loopback = 1'b0;
  wire         SCAN_IN;
  wire  [15:0] Q;
  wire         SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR;
  wire  [3:0]  ROW;
  wire  [15:0] D;

  assign #2 SCAN_IN = loopback ? SCAN_OUT : scan_drive;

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
  bit clock_run = 1'b1;
  int cycle = 0;

  always begin
    #(PERIOD / 2);
    if (clock_run)
      CLK = ~CLK;
  end

  always @(posedge CLK)
    cycle++;

  // SCAN CAPTURE AND TESTER DATA
  bit captured [0:2047];
  bit scan_source [0:255];
  int capture_count = 0;
  int reads = 0;
  int writes = 0;
  int done_pulses = 0;
  int done_run = 0;
  int longest_done = 0;

  always @(negedge CLK) begin
    if (SCAN_VALID === 1'b1) begin
      scan_drive = scan_source[capture_count % 256];
      if (capture_count < 2048)
        captured[capture_count] = SCAN_OUT;
      capture_count++;
    end
    if (RD === 1'b1) reads++;
    if (WR === 1'b1) writes++;
    if (DONE === 1'b1) begin
      if (done_run == 0) done_pulses++;
      done_run++;
      if (done_run > longest_done) longest_done = done_run;
    end else begin
      done_run = 0;
    end
  end

  task automatic clear_counts();
    capture_count = 0;
    reads = 0;
    writes = 0;
    done_pulses = 0;
    done_run = 0;
    longest_done = 0;
  endtask

  // DISCHARGE WINDOW AND HEADER ORDER
  realtime dis_rise_time = 0.0;
  realtime dis_fall_time = 0.0;
  int      order_errors = 0;
  int      aclk_falls = 0;

  always @(posedge DIS) dis_rise_time = $realtime;
  always @(negedge DIS) dis_fall_time = $realtime;
  realtime aclk_fall_time = 0.0;

  always @(negedge ACLK) begin
    aclk_fall_time = $realtime;
    aclk_falls++;
  end

  // The header may only turn on a full cycle after DIS fell, and must turn off with DIS rising.
  always @(posedge HDR_ON) begin
    #0.01;
    if (DIS !== 1'b0 || $realtime - dis_fall_time < PERIOD - 0.1)
      order_errors++;
  end

  always @(negedge HDR_ON) begin
    #0.01;
    if (DIS !== 1'b1)
      order_errors++;
  end

  // SLEEP RULES
  // Word lines, drivers and precharge may move only with VDDP up, so every ACLK fall and every DIS
  // rise needs SLEEP low for WAKE_CYCLES. Under reset DIS rises as SLEEP falls. The rail ramps with
  // the periphery asleep, so HDR_ON rises with SLEEP high. SLEEP may be high in idle, in the ramp
  // and in the hold, never with DIS, an access or a driver on.
  localparam int STATE_IDLE = 1;
  localparam int STATE_RAMP = 2;
  localparam int STATE_HOLD = 10;
  localparam int STATE_WAKE = 11;

  bit      rules_armed = 1'b0;
  realtime sleep_fall_time = 0.0;
  realtime sleep_rise_time = 0.0;
  realtime done_rise_time = 0.0;
  realtime header_rise_time = 0.0;
  realtime wake_entry_time = 0.0;
  int      sleep_falls = 0;
  int      sleep_rises = 0;
  int      header_rises = 0;
  int      reset_wakes = 0;
  int      wake_errors = 0;
  string   wake_first = "";
  int      awake_ramp_errors = 0;
  string   awake_ramp_first = "";
  int      sleep_state_errors = 0;
  string   sleep_state_first = "";
  int      idle_cycles = 0;
  int      ramp_sleep_samples = 0;

  always @(negedge SLEEP)
    if (SLEEP === 1'b0) begin
      sleep_fall_time = $realtime;
      sleep_falls++;
    end

  always @(posedge SLEEP)
    if (SLEEP === 1'b1) begin
      sleep_rise_time = $realtime;
      sleep_rises++;
    end

  always @(posedge DONE) done_rise_time = $realtime;

  always @(posedge HDR_ON) begin
    header_rise_time = $realtime;
    header_rises++;
  end

  // The clock edge at which the controller starts a wake-up, from the ramp or from the hold.
  int previous_state = 0;

  always @(posedge CLK) begin
    realtime edge_time;
    edge_time = $realtime;
    #0.01;
    if (int'(dut.state) == STATE_WAKE && previous_state != STATE_WAKE)
      wake_entry_time = edge_time;
    previous_state = int'(dut.state);
  end

  task automatic wake_rule(input string change);
    #0.01;
    if (!rules_armed)
      return;
    if (change == "DIS rise" && RST_N === 1'b0) begin
      reset_wakes++;
      if (SLEEP !== 1'b0) begin
        if (wake_errors == 0)
          wake_first = $sformatf("DIS rose under reset with SLEEP %b at %0.1f ns", SLEEP, $realtime);
        wake_errors++;
      end
    end else if (SLEEP !== 1'b0 || $realtime - sleep_fall_time < WAKE_CYCLES * PERIOD - 0.5) begin
      if (wake_errors == 0)
        wake_first = $sformatf("%s at %0.1f ns with SLEEP %b, %0.2f cycles after its fall", change,
                               $realtime, SLEEP, ($realtime - sleep_fall_time) / PERIOD);
      wake_errors++;
    end
  endtask

  always @(negedge ACLK) if (ACLK === 1'b0) wake_rule("ACLK fall");
  always @(posedge DIS) if (DIS === 1'b1) wake_rule("DIS rise");

  // The ramp starts with the periphery asleep: SLEEP is high when HDR_ON rises, or rises with it.
  always @(posedge HDR_ON)
    if (HDR_ON === 1'b1) begin
      #0.01;
      if (rules_armed && SLEEP !== 1'b1) begin
        if (awake_ramp_errors == 0)
          awake_ramp_first = $sformatf("HDR_ON rose at %0.1f ns with SLEEP %b", $realtime, SLEEP);
        awake_ramp_errors++;
      end
    end

  task automatic sleep_error(input string why);
    if (sleep_state_errors == 0)
      sleep_state_first = $sformatf("%s at %0.1f ns (state %0d)", why, $realtime, int'(dut.state));
    sleep_state_errors++;
  endtask

  always @(CLK) begin
    #1;
    if (rules_armed) begin
      if (SLEEP === 1'b1 && !((int'(dut.state) == STATE_IDLE || int'(dut.state) == STATE_RAMP ||
                               int'(dut.state) == STATE_HOLD) &&
                             DIS === 1'b0 && WL_PARK === 1'b0 && ACLK === 1'b1 && RD === 1'b0 &&
                             WR === 1'b0))
        sleep_error("SLEEP high outside idle, the ramp and the hold, or with a driver on");
      if (SLEEP !== 1'b1 && int'(dut.state) == STATE_HOLD)
        sleep_error("awake in the hold");
      if (SLEEP === 1'b1 && int'(dut.state) == STATE_RAMP)
        ramp_sleep_samples++;
    end
  end

  // The first cycle of idle, just after a discharge, is still awake.
  always @(posedge CLK) begin
    #1;
    idle_cycles = (int'(dut.state) == STATE_IDLE) ? idle_cycles + 1 : 0;
    if (rules_armed && idle_cycles >= 2 && SLEEP !== 1'b1)
      sleep_error("awake in idle");
  end

  // HOLD_EN RULES
  // HOLD_EN turns the footer off, so that VSSA rises. It is high in the hold alone, never with SLEEP
  // low, and high through the whole hold; the array stub counts ramps and accesses with VSSA raised.
  realtime hold_en_rise_time = 0.0;
  realtime hold_en_fall_time = 0.0;
  int      hold_en_rises = 0;
  int      hold_en_falls = 0;
  int      hold_en_errors = 0;
  string   hold_en_first = "";

  task automatic hold_en_error(input string why);
    if (hold_en_errors == 0)
      hold_en_first = $sformatf("%s at %0.1f ns (state %0d, SLEEP %b, HOLD_EN %b)", why, $realtime,
                                int'(dut.state), SLEEP, HOLD_EN);
    hold_en_errors++;
  endtask

  always @(posedge HOLD_EN)
    if (HOLD_EN === 1'b1) begin
      hold_en_rise_time = $realtime;
      hold_en_rises++;
      #0.01;
      if (rules_armed && (SLEEP !== 1'b1 || int'(dut.state) != STATE_HOLD))
        hold_en_error("HOLD_EN rose outside the hold or with SLEEP low");
    end

  always @(negedge HOLD_EN)
    if (HOLD_EN === 1'b0) begin
      hold_en_fall_time = $realtime;
      hold_en_falls++;
    end

  always @(negedge SLEEP)
    if (SLEEP === 1'b0) begin
      #0.01;
      if (rules_armed && HOLD_EN !== 1'b0)
        hold_en_error("SLEEP fell with HOLD_EN high");
    end

  always @(CLK) begin
    #1;
    if (rules_armed) begin
      if (HOLD_EN === 1'b1 && !(int'(dut.state) == STATE_HOLD && SLEEP === 1'b1))
        hold_en_error("HOLD_EN high outside the hold or with SLEEP low");
      if (HOLD_EN !== 1'b1 && int'(dut.state) == STATE_HOLD)
        hold_en_error("VSSA not raised in the hold");
    end
  end

  // HEADER AFTER DISCHARGE
  // Every ramp starts from a fresh discharge: HDR_ON rises exactly one CLK period after DIS fell.
  int    header_gap_errors = 0;
  string header_gap_first = "";

  always @(posedge HDR_ON)
    if (HDR_ON === 1'b1 && rules_armed &&
        ($realtime - dis_fall_time < PERIOD - 0.05 || $realtime - dis_fall_time > PERIOD + 0.05)) begin
      if (header_gap_errors == 0)
        header_gap_first = $sformatf("HDR_ON rose at %0.1f ns, %0.2f cycles after DIS fell", $realtime,
                                     ($realtime - dis_fall_time) / PERIOD);
      header_gap_errors++;
    end

  // WORD LINE PARK
  // WL_PARK is high for the last two cycles of every DIS pulse and for the cycle after it. Levels are
  // sampled 1 ns after each rising CLK edge, and a cycle is judged two samples later, once the end of
  // its DIS pulse is known. A window that RST_N touched is passed over, because a reset restarts the
  // discharge and clears WL_PARK at once.
  logic [3:0] dis_samples = '0;      // bit 0 is the newest
  logic [3:0] park_samples = '0;
  int         clean_samples = 0;
  bit         reset_seen = 1'b0;
  realtime    clock_rise_time = 0.0;
  int         park_cycles_judged = 0;
  int         park_high_judged = 0;
  int         park_rises = 0;
  int         park_errors = 0;
  string      park_first = "";

  task automatic park_error(input string why);
    if (park_errors == 0)
      park_first = $sformatf("%s at %0.1f ns (state %0d)", why, $realtime, int'(dut.state));
    park_errors++;
  endtask

  always @(RST_N)
    if (RST_N !== 1'b1)
      reset_seen = 1'b1;

  always @(posedge CLK) begin
    bit expected;
    clock_rise_time = $realtime;
    #1;
    if (reset_seen || RST_N !== 1'b1 || !rules_armed || (DIS !== 1'b0 && DIS !== 1'b1) ||
        (WL_PARK !== 1'b0 && WL_PARK !== 1'b1))
      clean_samples = 0;
    else
      clean_samples++;
    reset_seen = 1'b0;
    dis_samples = {dis_samples[2:0], DIS};
    park_samples = {park_samples[2:0], WL_PARK};
    if (clean_samples >= 4) begin
      // the judged cycle is sample 2, its predecessor 3, its two successors 1 and 0
      expected = (dis_samples[2] && (!dis_samples[1] || !dis_samples[0])) ||
                 (dis_samples[3] && !dis_samples[2]);
      park_cycles_judged++;
      if (park_samples[2]) park_high_judged++;
      if (park_samples[2] !== expected)
        park_error($sformatf("WL_PARK %b two cycles back, with DIS %b%b%b%b over four cycles", park_samples[2],
                             dis_samples[3], dis_samples[2], dis_samples[1], dis_samples[0]));
    end
  end

  // WL_PARK is a register of its own: it changes only at a rising CLK edge, or low with RST_N.
  always @(WL_PARK) begin
    if (WL_PARK === 1'b1) park_rises++;
    if (rules_armed && $realtime != clock_rise_time && !(RST_N === 1'b0 && WL_PARK === 1'b0))
      park_error($sformatf("WL_PARK changed to %b between clock edges", WL_PARK));
  end

  // UNKNOWN OUTPUTS
  bit    x_armed = 1'b0;
  int    x_errors = 0;
  string x_first = "";

  initial begin
    wait (RST_N === 1'b0);
    #0.1;
    x_armed = 1'b1;
  end

  // A reduction XOR is used because $isunknown on this concatenation misreports in Icarus 13.
  always @(CLK or RST_N) begin
    #0.5;
    if (x_armed && (^{SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR, ROW, D}) === 1'bx) begin
      if (x_errors == 0)
        x_first = $sformatf("unknown output at %0.1f ns: %b", $realtime,
                            {SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR, ROW, D});
      x_errors++;
    end
  end

  // OUTPUT TRACE
  bit          trace_on = 1'b0;
  int          trace_slot = 0;
  int          trace_count [2];
  logic [30:0] trace [2][0:4095];

  // D is masked in write cycles, the only cycles in which it may carry data.
  always @(CLK) begin
    #1;
    if (trace_on) begin
      if (trace_count[trace_slot] < 4096)
        trace[trace_slot][trace_count[trace_slot]] =
          {SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR, ROW,
           (WR === 1'b1) ? 16'h0000 : D};
      trace_count[trace_slot]++;
    end
  end

  // CASE BOOKKEEPING
  int    passed = 0;
  int    failed = 0;
  bit    case_ok;
  string reason;
  int    waited;

  task automatic start_case();
    case_ok = 1'b1;
    reason = "";
  endtask

  task automatic check(input bit condition, input string why);
    if (!condition && case_ok) begin
      case_ok = 1'b0;
      reason = why;
    end
  endtask

  task automatic end_case(input string name);
    if (case_ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, reason);
    end
  endtask

  // Polls a condition once a cycle, 1 ns after the falling edge, for at most limit cycles.
  `define WAIT_UNTIL(condition, limit, why) \
    begin \
      waited = 0; \
      while (!((condition) === 1'b1) && waited < (limit)) begin \
        @(negedge CLK); \
        #1; \
        waited++; \
      end \
      check((condition) === 1'b1, why); \
    end

  task automatic clocks(input int count);
    repeat (count) @(negedge CLK);
    #1;
  endtask

  // STREAM CHECKS
  function automatic int stream_errors(input int first, input bit invert);
    int errors;
    errors = 0;
    for (int k = 0; k < 256; k++)
      if (captured[first + k] !== (array.powerup_pattern[k / 16][k % 16] ^ invert))
        errors++;
    return errors;
  endfunction

  function automatic int source_errors(input int first);
    int errors;
    errors = 0;
    for (int k = 0; k < 256; k++)
      if (captured[first + k] !== scan_source[k])
        errors++;
    return errors;
  endfunction

  function automatic int array_errors(input bit invert);
    int errors;
    errors = 0;
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        if (array.cells[r][c] !== (array.powerup_pattern[r][c] ^ invert))
          errors++;
    return errors;
  endfunction

  function automatic bit outputs_in_reset();
    return DIS === 1'b1 && WL_PARK === 1'b0 && SLEEP === 1'b0 && HOLD_EN === 1'b0 && HDR_ON === 1'b0 &&
           ACLK === 1'b1 && RD === 1'b0 && WR === 1'b0 &&
           DONE === 1'b0 && FAIL === 1'b0 && SCAN_VALID === 1'b0 && SCAN_OUT === 1'b0;
  endfunction

  task automatic set_source_inverse();
    for (int k = 0; k < 256; k++)
      scan_source[k] = ~array.powerup_pattern[k / 16][k % 16];
  endtask

  task automatic set_source_checkerboard();
    for (int k = 0; k < 256; k++)
      scan_source[k] = ((k / 16) + (k % 16)) % 2;
  endtask

  // SEQUENCES
  // Reset, wait out the discharge window and leave the controller idle with PWRUP low.
  task automatic fresh_start(input int seed);
    PWRUP = 1'b0;
    TM = 1'b0;
    loopback = 1'b0;
    array.stuck_enable = 1'b0;
    @(negedge CLK);
    #3 RST_N = 1'b0;
    clocks(3);
    #2 RST_N = 1'b1;
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 10, "discharge after reset did not end")
    array.load_seed(seed);
    clocks(4);
  endtask

  // Power up in normal mode from a long idle and wait for DONE.
  task automatic normal_use(input string label);
    clear_counts();
    @(posedge CLK);
    #3;
    TM = 1'b0;
    PWRUP = 1'b1;
    `WAIT_UNTIL(DONE === 1'b1, 3 + REDISCHARGE_CYCLES + WAIT_RAMP + 48 + 272 + 10, {label, ": DONE did not rise"})
    check(capture_count == 256, $sformatf("%s: %0d bits shifted out", label, capture_count));
    check(stream_errors(0, 1'b0) == 0,
          $sformatf("%s: %0d bits differ from the power-up pattern", label, stream_errors(0, 1'b0)));
    check(FAIL === 1'b0, {label, ": FAIL set"});
  endtask

  // PWRUP low from a use, with the discharge window checked.
  // From the hold, DIS follows the wake-up of WAKE_CYCLES.
  task automatic power_down(input string label);
    int limit;
    limit = (SLEEP === 1'b1) ? WAKE_CYCLES + 4 : 4;
    PWRUP = 1'b0;
    `WAIT_UNTIL(DIS === 1'b1, limit, $sformatf("%s: DIS did not rise within %0d cycles of PWRUP low", label, limit))
    check(HDR_ON === 1'b0 && RD === 1'b0 && WR === 1'b0 && DONE === 1'b0 && FAIL === 1'b0 &&
          SCAN_VALID === 1'b0, {label, ": outputs not cleared with DIS"});
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, {label, ": discharge did not end"})
    check(dis_fall_time - dis_rise_time > (DIS_CYCLES - 0.5) * PERIOD &&
          dis_fall_time - dis_rise_time < (DIS_CYCLES + 0.5) * PERIOD,
          $sformatf("%s: discharge lasted %0.1f cycles", label, (dis_fall_time - dis_rise_time) / PERIOD));
    check(array.discharged === 1'b1, {label, ": array not drained"});
    clocks(3);
    check(HDR_ON === 1'b0 && DIS === 1'b0 && WL_PARK === 1'b0 && SLEEP === 1'b1 && HOLD_EN === 1'b0,
          {label, ": not idle and asleep with VSSA at VSS after the discharge"});
  endtask

  // STATE TRIGGERS
  string state_names [TRIGGERS] = '{"discharge", "idle", "ramp", "wb_read", "wb_write", "wb_verify",
                                   "out_read", "out_shift", "hold", "test_read", "test_shift",
                                   "test_write", "pass_end", "wake_from_ramp", "wake_from_hold",
                                   "ramp_awake", "wake_from_idle"};

  // From a fresh start, drive the controller into one state with PWRUP high, 1 ns after a
  // falling edge, which is inside the access window of an access cycle. Idle and the wake-up
  // from the hold are reached with PWRUP low. The wake-up from the ramp follows a 4-cycle low of
  // PWRUP early in the ramp, and PWRUP is high again inside it. The ramp is reached asleep (ramp)
  // and after SLEEP fell, before the first access (ramp_awake). A power-up from idle wakes for a
  // fresh discharge first, and wake_from_idle stops inside that wake-up.
  task automatic go_to_state(input int index, input int seed);
    fresh_start(seed);
    clear_counts();
    set_source_inverse();
    if (index == 1)
      return;
    @(posedge CLK);
    #3;
    TM = (index >= 9 && index <= 12);
    PWRUP = 1'b1;
    if (index != 16)
      `WAIT_UNTIL(HDR_ON === 1'b1, 3 + REDISCHARGE_CYCLES + 2, "HDR_ON did not rise after the fresh discharge")
    case (index)
      0: begin
        `WAIT_UNTIL(DONE === 1'b1, 500, "no DONE before the discharge trigger")
        PWRUP = 1'b0;
        `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 4, "DIS did not rise")
        PWRUP = 1'b1;
        clocks(20);
      end
      2: begin
        `WAIT_UNTIL(HDR_ON === 1'b1, WAKE_CYCLES + 10, "HDR_ON did not rise")
        clocks(30);
      end
      3: `WAIT_UNTIL(reads == 7, 200, "no wb_read trigger")
      4: `WAIT_UNTIL(writes == 4, 200, "no wb_write trigger")
      5: `WAIT_UNTIL(reads == 8, 200, "no wb_verify trigger")
      6: `WAIT_UNTIL(reads == 36, 300, "no out_read trigger")
      7, 10: `WAIT_UNTIL(capture_count == 50, 400, "no out_shift trigger")
      8: begin
        `WAIT_UNTIL(DONE === 1'b1, 500, "no DONE")
        clocks(10);
      end
      9: `WAIT_UNTIL(reads == 4, 300, "no test_read trigger")
      11: `WAIT_UNTIL(writes == 4, 300, "no test_write trigger")
      12: `WAIT_UNTIL(DONE === 1'b1, 500, "no DONE pulse")
      13: begin
        `WAIT_UNTIL(HDR_ON === 1'b1, 4, "HDR_ON did not rise")
        clocks(5);
        PWRUP = 1'b0;
        `WAIT_UNTIL(SLEEP === 1'b0, 4, "SLEEP did not fall")
        clocks(1);
        PWRUP = 1'b1;
        clocks(2);
      end
      14: begin
        `WAIT_UNTIL(DONE === 1'b1, 500, "no DONE before the wake-up trigger")
        clocks(5);
        PWRUP = 1'b0;
        `WAIT_UNTIL(SLEEP === 1'b0, 4, "SLEEP did not fall")
        clocks(3);
      end
      15: begin
        `WAIT_UNTIL(HDR_ON === 1'b1, 4, "HDR_ON did not rise")
        `WAIT_UNTIL(SLEEP === 1'b0, WAIT_RAMP, "SLEEP did not fall in the ramp")
        clocks(3);
      end
      16: begin
        `WAIT_UNTIL(SLEEP === 1'b0, 4, "SLEEP did not fall")
        clocks(3);
      end
      default: ;
    endcase
  endtask

  // CASES
  task automatic case_normal_use();
    int hdr_cycle;
    int falls;
    start_case();
    fresh_start(11);
    clear_counts();
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    `WAIT_UNTIL(HDR_ON === 1'b1, REDISCHARGE_CYCLES + 6, "HDR_ON did not rise")
    hdr_cycle = cycle;
    `WAIT_UNTIL(RD === 1'b1, WAIT_RAMP + 2, "no first read")
    check(cycle - hdr_cycle == WAIT_RAMP,
          $sformatf("first access %0d cycles after HDR_ON", cycle - hdr_cycle));
    `WAIT_UNTIL(DONE === 1'b1, 48 + 272 + 4, "DONE did not rise")
    check(capture_count == 256, $sformatf("%0d bits shifted out", capture_count));
    check(stream_errors(0, 1'b0) == 0,
          $sformatf("%0d bits differ from the power-up pattern", stream_errors(0, 1'b0)));
    check(FAIL === 1'b0, "FAIL set");
    check(reads == 48 && writes == 16, $sformatf("%0d reads and %0d writes", reads, writes));
    check(array_errors(1'b1) == 0, "array does not hold the inverse");
    check(dut.row_data == 16'h0000 && dut.shift_data == 16'h0000, "row or shift register not cleared at DONE");

    // hold, with CLK stopped for a while
    falls = aclk_falls;
    clocks(20);
    @(negedge CLK);
    #1 clock_run = 1'b0;
    #2000;
    check(DONE === 1'b1 && HDR_ON === 1'b1 && DIS === 1'b0 && ACLK === 1'b1 && FAIL === 1'b0 &&
          SLEEP === 1'b1 && HOLD_EN === 1'b1, "outputs changed in the hold");
    clock_run = 1'b1;
    clocks(20);
    check(aclk_falls == falls, "ACLK toggled in the hold");
    check(capture_count == 256, "SCAN_VALID after DONE");
    check(array_errors(1'b1) == 0 && array.rail_up, "array lost the inverse in the hold");

    power_down("power-down");
    end_case("normal_use_returns_pattern");
  endtask

  task automatic case_verify_error();
    int fail_writes;
    start_case();
    fresh_start(12);
    array.stuck_enable = 1'b1;
    array.stuck_row = 5;
    array.stuck_col = 9;
    clear_counts();
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    `WAIT_UNTIL(FAIL === 1'b1, REDISCHARGE_CYCLES + WAIT_RAMP + 48 + 10, "FAIL did not rise in the write-back")
    fail_writes = writes;
    check(fail_writes == 6, $sformatf("FAIL rose after %0d writes, not after row 5", fail_writes));
    `WAIT_UNTIL(DONE === 1'b1, 48 + 272, "DONE did not rise")
    check(stream_errors(0, 1'b0) == 1,
          $sformatf("%0d stream errors, stuck cell should give one", stream_errors(0, 1'b0)));
    clocks(20);
    check(FAIL === 1'b1 && DONE === 1'b1, "FAIL not sticky in the hold");
    PWRUP = 1'b0;
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 4, "DIS did not rise")
    check(FAIL === 1'b0, "FAIL not cleared when PWRUP fell");
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, "discharge did not end")
    array.stuck_enable = 1'b0;
    end_case("verify_error_sets_fail");
  endtask

  task automatic case_test_loopback();
    start_case();
    fresh_start(13);
    clear_counts();
    loopback = 1'b1;
    @(posedge CLK);
    #3;
    TM = 1'b1;
    PWRUP = 1'b1;
    `WAIT_UNTIL(done_pulses == 2 && DONE === 1'b0, 3 + REDISCHARGE_CYCLES + WAIT_RAMP + 2 * 289 + 10, "two passes did not end")
    check(capture_count == 512, $sformatf("%0d bits in two passes", capture_count));
    check(stream_errors(0, 1'b0) == 0, "first pass is not the raw power-up state");
    check(stream_errors(256, 1'b0) == 0, "second pass is not the raw power-up state");
    // the third pass has begun with its first read
    check(writes == 32 && reads == 33, $sformatf("%0d reads and %0d writes", reads, writes));
    check(longest_done == 1, $sformatf("DONE high for %0d cycles", longest_done));
    check(array_errors(1'b0) == 0, "array changed by loop-back");
    check(FAIL === 1'b0, "FAIL set in test mode");
    loopback = 1'b0;
    TM = 1'b0;
    power_down("power-down");
    end_case("test_mode_loopback_keeps_array");
  endtask

  task automatic case_test_write();
    start_case();
    fresh_start(14);
    clear_counts();
    set_source_checkerboard();
    @(posedge CLK);
    #3;
    TM = 1'b1;
    PWRUP = 1'b1;
    `WAIT_UNTIL(done_pulses == 2 && DONE === 1'b0, 3 + REDISCHARGE_CYCLES + WAIT_RAMP + 2 * 289 + 10, "two passes did not end")
    check(stream_errors(0, 1'b0) == 0, "first pass is not the raw power-up state");
    check(source_errors(256) == 0,
          $sformatf("second pass differs from the written pattern in %0d bits", source_errors(256)));
    TM = 1'b0;
    power_down("power-down");
    end_case("test_mode_writes_pattern");
  endtask

  task automatic case_tm_change();
    start_case();

    // normal use with TM toggling
    fresh_start(15);
    clear_counts();
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    `WAIT_UNTIL(HDR_ON === 1'b1, REDISCHARGE_CYCLES + 6, "HDR_ON did not rise")
    clocks(40);
    TM = 1'b1;
    `WAIT_UNTIL(writes == 8, 200, "write-back stalled")
    TM = 1'b0;
    `WAIT_UNTIL(capture_count == 100, 300, "shift-out stalled")
    TM = 1'b1;
    `WAIT_UNTIL(DONE === 1'b1, 300, "DONE did not rise")
    clocks(20);
    check(DONE === 1'b1 && done_pulses == 1, "DONE did not stay high in normal mode");
    check(writes == 16 && capture_count == 256, "normal sequence changed by TM");
    check(stream_errors(0, 1'b0) == 0, "stream differs after TM changed");
    power_down("normal power-down");
    TM = 1'b0;

    // test mode with TM falling in the first pass
    fresh_start(16);
    clear_counts();
    loopback = 1'b1;
    @(posedge CLK);
    #3;
    TM = 1'b1;
    PWRUP = 1'b1;
    `WAIT_UNTIL(capture_count == 40, REDISCHARGE_CYCLES + 300, "first pass stalled")
    TM = 1'b0;
    `WAIT_UNTIL(done_pulses == 2 && DONE === 1'b0, 2 * 289 + 10, "passes stopped after TM fell")
    check(longest_done == 1 && writes == 32, "test mode changed by TM");
    check(stream_errors(0, 1'b0) == 0 && stream_errors(256, 1'b0) == 0, "test stream differs after TM fell");
    loopback = 1'b0;
    power_down("test power-down");
    end_case("tm_change_during_use");
  endtask

  task automatic case_reset_every_state();
    bit    covered [STATES];
    string missed;
    realtime release_time;
    for (int s = 0; s < STATES; s++)
      covered[s] = 1'b0;
    start_case();
    for (int index = 0; index < TRIGGERS; index++) begin
      go_to_state(index, 20 + index);
      covered[int'(dut.state)] = 1'b1;

      RST_N = 1'b0;
      PWRUP = 1'b1;
      TM = 1'b0;
      #0.5;
      check(outputs_in_reset(), {state_names[index], ": outputs not in discharge at reset"});
      clocks(3);
      check(outputs_in_reset(), {state_names[index], ": outputs left discharge during reset"});
      #2 RST_N = 1'b1;
      release_time = $realtime;
      clear_counts();
      `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 5, {state_names[index], ": discharge did not end"})
      check(HDR_ON === 1'b0 && reads == 0 && writes == 0,
            {state_names[index], ": header or access in the discharge window"});
      // the reset synchroniser adds one to two cycles
      check(dis_fall_time - release_time > (DIS_CYCLES + 1) * PERIOD &&
            dis_fall_time - release_time < (DIS_CYCLES + 2) * PERIOD,
            $sformatf("%s: DIS fell %0.1f cycles after release", state_names[index],
                      (dis_fall_time - release_time) / PERIOD));
      check(array.discharged === 1'b1, {state_names[index], ": array not drained"});
      `WAIT_UNTIL(DONE === 1'b1, 3 + WAIT_RAMP + 48 + 272 + 10, {state_names[index], ": no use after reset"})
      check(stream_errors(0, 1'b0) == 0 && capture_count == 256 && FAIL === 1'b0,
            $sformatf("%s: use after reset gave %0d stream errors", state_names[index], stream_errors(0, 1'b0)));
    end
    missed = "";
    for (int s = 0; s < STATES; s++)
      if (!covered[s])
        missed = {missed, $sformatf(" %0d", s)};
    check(missed == "", {"controller states never reset:", missed});
    end_case("reset_in_every_state");
  endtask

  task automatic case_pwrup_fall_every_state();
    bit    covered [STATES];
    string missed;
    realtime window_start;
    int      limit;
    for (int s = 0; s < STATES; s++)
      covered[s] = 1'b0;
    start_case();
    for (int index = 0; index < TRIGGERS; index++) begin
      if (index == 1 || index == 14)
        continue;
      go_to_state(index, 40 + index);
      covered[int'(dut.state)] = 1'b1;
      window_start = dis_rise_time;
      // asleep, waking, or in the ramp after SLEEP fell: the discharge follows a whole wake-up
      limit = (SLEEP === 1'b1 || index == 13 || index == 15 || index == 16) ? WAKE_CYCLES + 4 : 4;
      PWRUP = 1'b0;
      `WAIT_UNTIL(DIS === 1'b1, limit, $sformatf("%s: DIS did not rise within %0d cycles", state_names[index], limit))
      check(HDR_ON === 1'b0 && RD === 1'b0 && WR === 1'b0 && DONE === 1'b0 && FAIL === 1'b0 &&
            SCAN_VALID === 1'b0 && SCAN_OUT === 1'b0, {state_names[index], ": outputs not cleared"});
      if (index == 0)
        check(dis_rise_time == window_start, "discharge: window restarted by PWRUP low");
      clear_counts();
      `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, {state_names[index], ": discharge did not end"})
      check(dis_fall_time - dis_rise_time > (DIS_CYCLES - 0.5) * PERIOD &&
            dis_fall_time - dis_rise_time < (DIS_CYCLES + 0.5) * PERIOD,
            $sformatf("%s: discharge lasted %0.1f cycles", state_names[index],
                      (dis_fall_time - dis_rise_time) / PERIOD));
      check(reads == 0 && writes == 0 && HDR_ON === 1'b0,
            {state_names[index], ": access or header in the discharge window"});
      check(array.discharged === 1'b1, {state_names[index], ": array not drained"});
      clocks(20);
      check(HDR_ON === 1'b0 && DIS === 1'b0 && DONE === 1'b0, {state_names[index], ": not idle after discharge"});
      TM = 1'b0;
      normal_use(state_names[index]);
    end
    missed = "";
    for (int s = 0; s < STATES; s++)
      if (!covered[s] && s != 1)
        missed = {missed, $sformatf(" %0d", s)};
    check(missed == "", {"controller states never left by PWRUP low:", missed});
    end_case("pwrup_fall_in_every_state (idle has PWRUP low by definition)");
  endtask

  task automatic case_pwrup_rise_in_discharge();
    start_case();
    fresh_start(60);
    normal_use("first use");
    PWRUP = 1'b0;
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 4, "DIS did not rise")
    clocks(10);
    #7 PWRUP = 1'b1;
    clear_counts();
    `WAIT_UNTIL(HDR_ON === 1'b1 || DIS === 1'b0, DIS_CYCLES, "discharge did not end")
    check(DIS === 1'b0 && HDR_ON === 1'b0, "header turned on inside the discharge window");
    check(dis_fall_time - dis_rise_time > (DIS_CYCLES - 0.5) * PERIOD &&
          dis_fall_time - dis_rise_time < (DIS_CYCLES + 0.5) * PERIOD, "discharge window cut short");
    clocks(1);
    check(HDR_ON === 1'b1 && SLEEP === 1'b1, "HDR_ON not high one cycle after DIS fell, or awake");
    `WAIT_UNTIL(DONE === 1'b1, WAIT_RAMP + 48 + 272 + 4, "DONE did not rise")
    check(stream_errors(0, 1'b0) == 0 && FAIL === 1'b0, "use after the window gave a wrong stream");
    power_down("power-down");
    end_case("pwrup_rise_during_discharge");
  endtask

  task automatic case_shortest_low();
    real phases [5] = '{0.5, 7.0, 13.0, 19.5, 10.0};
    start_case();
    fresh_start(70);
    normal_use("first use");
    for (int p = 0; p < 5; p++) begin
      // the last low cuts the write-back instead of the hold
      if (p == 4) begin
        power_down("before last");
        array.load_seed(71);
        clear_counts();
        PWRUP = 1'b1;
        `WAIT_UNTIL(writes == 9, REDISCHARGE_CYCLES + WAIT_RAMP + 40, "write-back not reached")
      end
      @(posedge CLK);
      #(phases[p]);
      PWRUP = 1'b0;
      #(4 * PERIOD);
      PWRUP = 1'b1;
      clear_counts();
      `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 4, $sformatf("phase %0.1f ns: 4-cycle low missed", phases[p]))
      `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, $sformatf("phase %0.1f ns: discharge did not end", phases[p]))
      check(dis_fall_time - dis_rise_time > (DIS_CYCLES - 0.5) * PERIOD,
            $sformatf("phase %0.1f ns: discharge window cut short", phases[p]));
      check(array.discharged === 1'b1, $sformatf("phase %0.1f ns: array not drained", phases[p]));
      `WAIT_UNTIL(DONE === 1'b1, 2 + WAIT_RAMP + 48 + 272 + 4, $sformatf("phase %0.1f ns: no DONE", phases[p]))
      check(stream_errors(0, 1'b0) == 0 && FAIL === 1'b0 && capture_count == 256,
            $sformatf("phase %0.1f ns: wrong stream after the short low", phases[p]));
    end
    power_down("power-down");
    end_case("shortest_pwrup_low");
  endtask

  task automatic case_no_leak();
    int          mismatches;
    int          first_mismatch;
    logic [15:0] first_pattern [16];
    int          pattern_differences;
    start_case();
    for (int mode = 0; mode < 2; mode++) begin
      for (int slot = 0; slot < 2; slot++) begin
        fresh_start(80 + slot);
        clear_counts();
        loopback = (mode == 1);
        trace_slot = slot;
        trace_count[slot] = 0;
        @(posedge CLK);
        #3;
        trace_on = 1'b1;
        TM = (mode == 1);
        PWRUP = 1'b1;
        if (mode == 0)
          `WAIT_UNTIL(DONE === 1'b1, 3 + REDISCHARGE_CYCLES + WAIT_RAMP + 48 + 272 + 10, "DONE did not rise")
        else
          `WAIT_UNTIL(done_pulses == 2 && DONE === 1'b0, 3 + REDISCHARGE_CYCLES + WAIT_RAMP + 2 * 289 + 10, "two passes did not end")
        clocks(20);
        PWRUP = 1'b0;
        clocks(DIS_CYCLES + 10);
        trace_on = 1'b0;
        check(stream_errors(0, 1'b0) == 0, "stream differs from the pattern");
        if (slot == 0) begin
          for (int r = 0; r < 16; r++) first_pattern[r] = array.powerup_pattern[r];
        end else begin
          pattern_differences = 0;
          // Bits are counted one at a time, because Icarus' $countones miscounted an XOR of two rows.
          for (int r = 0; r < 16; r++)
            for (int c = 0; c < 16; c++)
              pattern_differences += (first_pattern[r][c] != array.powerup_pattern[r][c]);
          check(pattern_differences > 50, $sformatf("patterns differ in only %0d bits", pattern_differences));
        end
        loopback = 1'b0;
        TM = 1'b0;
      end
      mismatches = 0;
      first_mismatch = -1;
      for (int k = 0; k < trace_count[0] && k < 4096; k++)
        if (trace[0][k] !== trace[1][k]) begin
          if (first_mismatch < 0) first_mismatch = k;
          mismatches++;
        end
      check(trace_count[0] == trace_count[1] && trace_count[0] > 1000,
            $sformatf("traces of %0d and %0d samples", trace_count[0], trace_count[1]));
      check(mismatches == 0,
            $sformatf("%s mode: %0d samples differ between patterns, first at half cycle %0d",
                      mode ? "test" : "normal", mismatches, first_mismatch));
    end
    end_case("no_response_bit_on_other_pins");
  endtask

  // SLEEP CASES
  function automatic bit cycles_near(input realtime from_time, input realtime to_time, input real cycles);
    return (to_time - from_time) / PERIOD > cycles - 0.025 && (to_time - from_time) / PERIOD < cycles + 0.025;
  endfunction

  function automatic string cycles_text(input realtime from_time, input realtime to_time);
    return $sformatf("%0.2f cycles", (to_time - from_time) / PERIOD);
  endfunction

  task automatic case_sleep_from_hold();
    start_case();
    fresh_start(90);
    normal_use("use");
    check(SLEEP === 1'b1 && sleep_rise_time == done_rise_time, "SLEEP did not rise with DONE");
    check(HOLD_EN === 1'b1 && hold_en_rise_time == done_rise_time, "HOLD_EN did not rise with DONE");
    check(array.vddp_up === 1'b0 && array.vssa_raised === 1'b1, "VDDP still up or VSSA not raised in the hold");

    // CLK stops in the hold
    @(negedge CLK);
    #1 clock_run = 1'b0;
    #3000;
    check(SLEEP === 1'b1 && HOLD_EN === 1'b1 && DONE === 1'b1 && HDR_ON === 1'b1 && DIS === 1'b0,
          "hold left with CLK stopped");
    clock_run = 1'b1;
    clocks(5);
    check(array_errors(1'b1) == 0 && array.rail_up, "array lost the inverse in the hold");

    PWRUP = 1'b0;
    `WAIT_UNTIL(SLEEP === 1'b0, 4, "SLEEP did not fall within 4 cycles of PWRUP low")
    check(HOLD_EN === 1'b0 && hold_en_fall_time == sleep_fall_time, "HOLD_EN did not fall with SLEEP");
    check(DIS === 1'b0 && HDR_ON === 1'b1, "DIS or the header changed with SLEEP");
    check(DONE === 1'b0 && FAIL === 1'b0, "DONE or FAIL not cleared when PWRUP fell");
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 1, "DIS did not rise after the wake-up")
    check(cycles_near(sleep_fall_time, dis_rise_time, WAKE_CYCLES),
          {"DIS rose ", cycles_text(sleep_fall_time, dis_rise_time), " after SLEEP fell"});
    check(HDR_ON === 1'b0, "header not off with DIS");
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, "discharge did not end")
    check(cycles_near(dis_rise_time, dis_fall_time, DIS_CYCLES),
          {"discharge lasted ", cycles_text(dis_rise_time, dis_fall_time)});
    check(array.discharged === 1'b1, "array not drained");
    `WAIT_UNTIL(SLEEP === 1'b1, 2, "SLEEP did not rise after the discharge")
    check(cycles_near(dis_fall_time, sleep_rise_time, 1),
          {"SLEEP rose ", cycles_text(dis_fall_time, sleep_rise_time), " after DIS fell"});
    check(HOLD_EN === 1'b0, "VSSA raised in idle");
    end_case("sleep_leads_discharge_from_hold");
  endtask

  // From a long idle the periphery wakes once for the fresh discharge, and the rail then ramps with
  // it asleep: HDR_ON rises with SLEEP, SLEEP falls late in the ramp, and the first access comes more
  // than WAKE_CYCLES after it.
  task automatic case_sleep_to_header();
    int falls;
    int sleeps;
    start_case();
    fresh_start(91);
    check(SLEEP === 1'b1 && array.vddp_up === 1'b0 && HOLD_EN === 1'b0,
          "not asleep in idle, or VSSA raised");
    clear_counts();
    falls = aclk_falls;
    sleeps = sleep_falls;
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    `WAIT_UNTIL(HDR_ON === 1'b1, REDISCHARGE_CYCLES + 6, "HDR_ON did not rise after the fresh discharge")
    check(sleep_falls == sleeps + 1 && SLEEP === 1'b1 && sleep_rise_time == header_rise_time &&
          array.vddp_up === 1'b0, "the periphery did not wake once for the discharge and sleep with HDR_ON");
    sleeps = sleep_falls;
    check(DIS === 1'b0 && HOLD_EN === 1'b0, "DIS or HOLD_EN high as the ramp starts");
    `WAIT_UNTIL(SLEEP === 1'b0, WAIT_RAMP, "SLEEP did not fall in the ramp")
    check(cycles_near(header_rise_time, sleep_fall_time, WAIT_RAMP - WAKE_CYCLES - 1),
          {"SLEEP fell ", cycles_text(header_rise_time, sleep_fall_time), " after HDR_ON"});
    check(array.rail_up && array.vdda > 0.98 * 1.2, "rail not up when the periphery woke");
    check(aclk_falls == falls && reads == 0 && writes == 0, "access before the periphery woke");
    `WAIT_UNTIL(aclk_falls > falls, WAKE_CYCLES + 3, "no first access")
    check(cycles_near(sleep_fall_time, aclk_fall_time, WAKE_CYCLES + 1.5),
          {"first access ", cycles_text(sleep_fall_time, aclk_fall_time), " after SLEEP fell"});
    check(cycles_near(header_rise_time, aclk_fall_time, WAIT_RAMP + 0.5),
          {"first access ", cycles_text(header_rise_time, aclk_fall_time), " after HDR_ON"});
    check(array.vddp_up === 1'b1, "VDDP not up at the first access");
    `WAIT_UNTIL(DONE === 1'b1, 48 + 272 + 4, "DONE did not rise")
    check(stream_errors(0, 1'b0) == 0 && capture_count == 256 && FAIL === 1'b0, "wrong stream");
    check(sleep_falls == sleeps + 1, $sformatf("SLEEP fell %0d times in the use", sleep_falls - sleeps));
    power_down("power-down");
    end_case("ramp_asleep_then_wake_before_access");
  endtask

  // PWRUP low early in the ramp: the periphery wakes with the header still on, and the discharge
  // follows a whole wake-up, with the header off as DIS rises.
  task automatic case_sleep_to_discharge();
    int falls;
    start_case();
    fresh_start(92);
    clear_counts();
    falls = aclk_falls;
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    `WAIT_UNTIL(HDR_ON === 1'b1, REDISCHARGE_CYCLES + 6, "HDR_ON did not rise after the fresh discharge")
    clocks(2);
    PWRUP = 1'b0;
    `WAIT_UNTIL(SLEEP === 1'b0, 4, "SLEEP did not fall within 4 cycles of PWRUP low")
    check(HDR_ON === 1'b1 && DIS === 1'b0 && HOLD_EN === 1'b0, "header, DIS or HOLD_EN changed with SLEEP");
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES, "DIS did not rise after the wake-up")
    check(cycles_near(sleep_fall_time, dis_rise_time, WAKE_CYCLES),
          {"DIS rose ", cycles_text(sleep_fall_time, dis_rise_time), " after SLEEP fell"});
    check(HDR_ON === 1'b0, "header not off with DIS");
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, "discharge did not end")
    check(cycles_near(dis_rise_time, dis_fall_time, DIS_CYCLES),
          {"discharge lasted ", cycles_text(dis_rise_time, dis_fall_time)});
    check(array.discharged === 1'b1 && aclk_falls == falls && reads == 0 && writes == 0,
          "array not drained, or accessed");
    `WAIT_UNTIL(SLEEP === 1'b1, 2, "SLEEP did not rise after the discharge")
    check(cycles_near(dis_fall_time, sleep_rise_time, 1),
          {"SLEEP rose ", cycles_text(dis_fall_time, sleep_rise_time), " after DIS fell"});
    clocks(4);
    normal_use("use after the wake-up");
    power_down("power-down");
    end_case("discharge_follows_wake_from_ramp");
  endtask

  // One PWRUP low in the ramp, offset cycles after the cycle of the HDR_ON rise; returns the SLEEP
  // level seen one cycle before the controller started the wake-up (1: early, 0: late).
  task automatic ramp_low(input int offset, input string label, output bit early);
    int falls;
    int sleeps;
    int rises;
    falls = aclk_falls;
    clear_counts();
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    `WAIT_UNTIL(HDR_ON === 1'b1, REDISCHARGE_CYCLES + 6, {label, ": HDR_ON did not rise"})
    sleeps = sleep_falls;
    rises = sleep_rises;
    // the poll ends 1 ns after the falling edge in the cycle that HDR_ON rose in
    @(posedge CLK);
    repeat (offset) @(posedge CLK);
    #3;
    PWRUP = 1'b0;
    // the synchroniser passes the low to the sequencer at the third rising edge
    repeat (2) @(posedge CLK);
    #1;
    early = (SLEEP === 1'b1);
    `WAIT_UNTIL(SLEEP === 1'b0 && int'(dut.state) == STATE_WAKE, 3, {label, ": no wake-up after PWRUP low"})
    check(cycles_near(header_rise_time, wake_entry_time, offset + 4),
          {label, ": wake-up began ", cycles_text(header_rise_time, wake_entry_time), " after HDR_ON"});
    if (early)
      check(sleep_falls == sleeps + 1 && sleep_fall_time == wake_entry_time,
            {label, ": SLEEP did not fall as the wake-up began"});
    else
      check(sleep_falls == sleeps + 1 && sleep_fall_time < wake_entry_time - PERIOD / 2,
            {label, ": SLEEP did not fall before the wake-up"});
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 1, {label, ": DIS did not rise"})
    check(cycles_near(wake_entry_time, dis_rise_time, WAKE_CYCLES),
          {label, ": DIS rose ", cycles_text(wake_entry_time, dis_rise_time), " after the wake-up began"});
    check(dis_rise_time - sleep_fall_time > WAKE_CYCLES * PERIOD - 0.5 && sleep_falls == sleeps + 1,
          {label, ": DIS rose ", cycles_text(sleep_fall_time, dis_rise_time), " after SLEEP fell"});
    check(HDR_ON === 1'b0 && HOLD_EN === 1'b0, {label, ": header not off with DIS, or VSSA raised"});
    check(aclk_falls == falls && reads == 0 && writes == 0, {label, ": access in a ramp that PWRUP left"});
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, {label, ": discharge did not end"})
    check(cycles_near(dis_rise_time, dis_fall_time, DIS_CYCLES),
          {label, ": discharge lasted ", cycles_text(dis_rise_time, dis_fall_time)});
    check(array.discharged === 1'b1 && sleep_rises == rises, {label, ": array not drained, or SLEEP rose"});
    `WAIT_UNTIL(SLEEP === 1'b1, 2, {label, ": SLEEP did not rise after the discharge"})
    clocks(2);
  endtask

  // PWRUP falls while SLEEP is still high (early) and after SLEEP fell (late), then in every cycle
  // of the ramp in which the sequencer still sees it in the ramp.
  task automatic case_pwrup_fall_in_ramp();
    bit early;
    int early_runs;
    int late_runs;
    int first_late;
    start_case();
    fresh_start(97);

    ramp_low(40, "early", early);
    check(early, "early: SLEEP had already fallen");
    // PWRUP falls one cycle after the ramp's own SLEEP fall
    ramp_low(WAIT_RAMP - WAKE_CYCLES - 1, "late", early);
    check(!early, "late: SLEEP had not fallen");

    early_runs = 0;
    late_runs = 0;
    first_late = -1;
    for (int offset = 0; offset <= WAIT_RAMP - 4; offset++) begin
      ramp_low(offset, $sformatf("offset %0d", offset), early);
      if (early) begin
        early_runs++;
        check(first_late < 0, $sformatf("offset %0d: SLEEP high after a late offset", offset));
      end else begin
        late_runs++;
        if (first_late < 0) first_late = offset;
      end
    end
    check(early_runs > 0 && late_runs > 0 && early_runs + late_runs == WAIT_RAMP - 3,
          $sformatf("%0d early and %0d late offsets", early_runs, late_runs));
    check(first_late == WAIT_RAMP - WAKE_CYCLES - 4,
          $sformatf("first offset with SLEEP already low is %0d", first_late));
    normal_use("use after the ramps");
    power_down("power-down");
    end_case("pwrup_fall_early_and_late_in_ramp");
  endtask

  task automatic case_reset_in_hold();
    realtime reset_time;
    realtime release_time;
    start_case();

    // reset with CLK stopped and PWRUP low at release
    fresh_start(93);
    normal_use("first use");
    clocks(5);
    @(negedge CLK);
    #1 clock_run = 1'b0;
    #507;
    RST_N = 1'b0;
    reset_time = $realtime;
    #0.5;
    check(outputs_in_reset(), "outputs not in discharge at reset");
    check(sleep_fall_time == reset_time && dis_rise_time == reset_time && hold_en_fall_time == reset_time,
          "SLEEP, HOLD_EN and DIS did not change together at reset");
    #1000;
    clock_run = 1'b1;
    clocks(3);
    check(outputs_in_reset(), "outputs left discharge during reset");
    PWRUP = 1'b0;
    #2 RST_N = 1'b1;
    release_time = $realtime;
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 5, "discharge did not end")
    check(dis_fall_time - release_time > (DIS_CYCLES + 1) * PERIOD &&
          dis_fall_time - release_time < (DIS_CYCLES + 2) * PERIOD,
          {"DIS fell ", cycles_text(release_time, dis_fall_time), " after release"});
    check(array.discharged === 1'b1, "array not drained");
    `WAIT_UNTIL(SLEEP === 1'b1, 2, "SLEEP did not rise after the discharge")
    check(HDR_ON === 1'b0 && HOLD_EN === 1'b0, "header on or VSSA raised in idle");

    // reset with PWRUP high through it
    clocks(4);
    array.load_seed(94);
    normal_use("second use");
    clocks(5);
    RST_N = 1'b0;
    #0.5;
    check(outputs_in_reset(), "second reset: outputs not in discharge");
    clocks(3);
    #2 RST_N = 1'b1;
    clear_counts();
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 5, "second reset: discharge did not end")
    check(array.discharged === 1'b1, "second reset: array not drained");
    clocks(1);
    check(HDR_ON === 1'b1 && SLEEP === 1'b1 && sleep_rise_time == header_rise_time,
          "second reset: header not on one cycle after DIS fell, or not with SLEEP rising");
    `WAIT_UNTIL(DONE === 1'b1, WAIT_RAMP + 48 + 272 + 4, "second reset: DONE did not rise")
    check(stream_errors(0, 1'b0) == 0 && capture_count == 256 && FAIL === 1'b0,
          "second reset: wrong stream after the reset");
    power_down("power-down");
    end_case("reset_in_hold_drops_sleep_with_dis");
  endtask

  task automatic case_pwrup_rise_in_wake();
    int falls;
    start_case();

    // from the hold: the discharge must still come
    fresh_start(95);
    normal_use("first use");
    clocks(5);
    PWRUP = 1'b0;
    `WAIT_UNTIL(SLEEP === 1'b0, 4, "SLEEP did not fall within 4 cycles of PWRUP low")
    clocks(3);
    #7 PWRUP = 1'b1;
    clear_counts();
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES, "no discharge after PWRUP rose in the wake-up")
    check(cycles_near(sleep_fall_time, dis_rise_time, WAKE_CYCLES),
          {"DIS rose ", cycles_text(sleep_fall_time, dis_rise_time), " after SLEEP fell"});
    check(HDR_ON === 1'b0, "header not off with DIS");
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, "discharge did not end")
    check(cycles_near(dis_rise_time, dis_fall_time, DIS_CYCLES),
          {"discharge lasted ", cycles_text(dis_rise_time, dis_fall_time)});
    check(array.discharged === 1'b1, "array not drained");
    clocks(1);
    check(HDR_ON === 1'b1 && SLEEP === 1'b1, "header not on one cycle after DIS fell, or awake");
    `WAIT_UNTIL(DONE === 1'b1, WAIT_RAMP + 48 + 272 + 4, "DONE did not rise")
    check(stream_errors(0, 1'b0) == 0 && capture_count == 256 && FAIL === 1'b0, "wrong stream after the wake-up");
    power_down("first power-down");

    // from the ramp: a 4-cycle low early in the ramp still ends in the discharge, and the header
    // follows it asleep
    clocks(4);
    array.load_seed(96);
    clear_counts();
    falls = aclk_falls;
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    `WAIT_UNTIL(HDR_ON === 1'b1, REDISCHARGE_CYCLES + 6, "HDR_ON did not rise after the fresh discharge")
    clocks(10);
    PWRUP = 1'b0;
    #(4 * PERIOD);
    PWRUP = 1'b1;
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 2, "no discharge after PWRUP rose in the wake-up from the ramp")
    check(cycles_near(sleep_fall_time, dis_rise_time, WAKE_CYCLES),
          {"DIS rose ", cycles_text(sleep_fall_time, dis_rise_time), " after SLEEP fell"});
    check(HDR_ON === 1'b0 && aclk_falls == falls, "header not off with DIS, or an access in the ramp");
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, "discharge did not end after the ramp")
    check(array.discharged === 1'b1, "array not drained after the ramp");
    clocks(1);
    check(HDR_ON === 1'b1 && SLEEP === 1'b1, "header not on one cycle after DIS fell, or awake");
    `WAIT_UNTIL(DONE === 1'b1, WAIT_RAMP + 48 + 272 + 4, "DONE did not rise")
    check(stream_errors(0, 1'b0) == 0 && capture_count == 256 && FAIL === 1'b0, "wrong stream");
    power_down("second power-down");
    end_case("pwrup_rise_during_wake");
  endtask

  // PWRUP in a long idle: a wake-up of WAKE_CYCLES and a discharge of DIS_CYCLES come before the
  // header, which rises one cycle after DIS falls. A PWRUP that falls again in the wake-up or in the
  // discharge still gets both, and then no ramp.
  task automatic case_pwrup_in_long_idle();
    realtime pwrup_time;
    int      falls;
    int      sleeps;
    int      headers;
    start_case();
    fresh_start(98);
    clocks(20);
    check(int'(dut.state) == STATE_IDLE && SLEEP === 1'b1 && DIS === 1'b0 && WL_PARK === 1'b0 &&
          HDR_ON === 1'b0, "not asleep in idle");
    clear_counts();
    falls = aclk_falls;
    sleeps = sleep_falls;
    @(posedge CLK);
    #3;
    PWRUP = 1'b1;
    pwrup_time = $realtime;
    // the synchronisers pass PWRUP to the sequencer at the third rising edge, 57 ns later
    `WAIT_UNTIL(SLEEP === 1'b0, 4, "SLEEP did not fall within 4 cycles of PWRUP")
    check(cycles_near(pwrup_time, sleep_fall_time, 2.85),
          {"SLEEP fell ", cycles_text(pwrup_time, sleep_fall_time), " after PWRUP"});
    check(int'(dut.state) == STATE_WAKE && HDR_ON === 1'b0 && DIS === 1'b0 && WL_PARK === 1'b0,
          "no wake-up from idle, or the header, DIS or WL_PARK high in it");
    `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 1, "DIS did not rise after the wake-up from idle")
    check(cycles_near(sleep_fall_time, dis_rise_time, WAKE_CYCLES),
          {"DIS rose ", cycles_text(sleep_fall_time, dis_rise_time), " after SLEEP fell"});
    `WAIT_UNTIL(HDR_ON === 1'b1, DIS_CYCLES + 2, "HDR_ON did not rise after the discharge")
    check(cycles_near(dis_rise_time, dis_fall_time, DIS_CYCLES),
          {"discharge lasted ", cycles_text(dis_rise_time, dis_fall_time)});
    check(cycles_near(dis_fall_time, header_rise_time, 1),
          {"HDR_ON rose ", cycles_text(dis_fall_time, header_rise_time), " after DIS fell"});
    check(cycles_near(pwrup_time, header_rise_time, 2.85 + REDISCHARGE_CYCLES + 1),
          {"HDR_ON rose ", cycles_text(pwrup_time, header_rise_time), " after PWRUP"});
    check(array.discharged === 1'b1 && aclk_falls == falls && reads == 0 && writes == 0,
          "array not drained, or accessed before the ramp");
    check(sleep_falls == sleeps + 1 && SLEEP === 1'b1 && sleep_rise_time == header_rise_time,
          "the periphery did not wake once, or did not sleep again with HDR_ON");
    `WAIT_UNTIL(DONE === 1'b1, WAIT_RAMP + 48 + 272 + 4, "DONE did not rise")
    check(stream_errors(0, 1'b0) == 0 && capture_count == 256 && FAIL === 1'b0, "wrong stream");
    power_down("power-down");

    // PWRUP falls again in the wake-up, and then in the discharge
    for (int phase = 0; phase < 2; phase++) begin
      clocks(10);
      headers = header_rises;
      @(posedge CLK);
      #3;
      PWRUP = 1'b1;
      `WAIT_UNTIL(SLEEP === 1'b0, 4, $sformatf("phase %0d: SLEEP did not fall", phase))
      if (phase == 1)
        `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 1, "phase 1: DIS did not rise")
      clocks(2);
      PWRUP = 1'b0;
      `WAIT_UNTIL(DIS === 1'b1, WAKE_CYCLES + 1, $sformatf("phase %0d: DIS did not rise", phase))
      check(cycles_near(sleep_fall_time, dis_rise_time, WAKE_CYCLES),
            $sformatf("phase %0d: DIS rose %s after SLEEP fell", phase, cycles_text(sleep_fall_time, dis_rise_time)));
      `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, $sformatf("phase %0d: discharge did not end", phase))
      check(cycles_near(dis_rise_time, dis_fall_time, DIS_CYCLES),
            $sformatf("phase %0d: discharge lasted %s", phase, cycles_text(dis_rise_time, dis_fall_time)));
      clocks(WAIT_RAMP);
      check(header_rises == headers && HDR_ON === 1'b0 && SLEEP === 1'b1 && int'(dut.state) == STATE_IDLE,
            $sformatf("phase %0d: ramp after PWRUP fell, or not asleep in idle", phase));
    end
    end_case("pwrup_in_long_idle_discharges_first");
  endtask

  // WL_PARK against DIS after a reset, after the hold, and after a use cut short; resets with
  // WL_PARK high, at the end of the discharge and in the first cycle of idle.
  realtime park_rise_time = 0.0;
  realtime park_fall_time = 0.0;

  always @(posedge WL_PARK) if (WL_PARK === 1'b1) park_rise_time = $realtime;
  always @(negedge WL_PARK) if (WL_PARK === 1'b0) park_fall_time = $realtime;

  // After a reset DIS has been high since RST_N fell, so the rise of WL_PARK is timed from DIS only
  // in a discharge that the sequencer started.
  task automatic park_window(input string label, input bit after_reset);
    `WAIT_UNTIL(WL_PARK === 1'b1, REDISCHARGE_CYCLES + 6, {label, ": WL_PARK did not rise"})
    check(DIS === 1'b1, {label, ": WL_PARK rose with DIS low"});
    if (!after_reset)
      check(cycles_near(dis_rise_time, park_rise_time, DIS_CYCLES - 2),
            {label, ": WL_PARK rose ", cycles_text(dis_rise_time, park_rise_time), " after DIS"});
    `WAIT_UNTIL(WL_PARK === 1'b0, 4, {label, ": WL_PARK did not fall"})
    check(cycles_near(park_rise_time, dis_fall_time, 2) && cycles_near(dis_fall_time, park_fall_time, 1),
          {label, ": DIS fell ", cycles_text(park_rise_time, dis_fall_time), " after WL_PARK rose, WL_PARK ",
           cycles_text(dis_fall_time, park_fall_time), " after DIS"});
    check(DIS === 1'b0 && SLEEP === 1'b1 && sleep_rise_time == park_fall_time,
          {label, ": SLEEP did not rise with the fall of WL_PARK"});
  endtask

  task automatic case_park_window();
    start_case();

    // after a reset, PWRUP low
    PWRUP = 1'b0;
    TM = 1'b0;
    @(negedge CLK);
    #3 RST_N = 1'b0;
    clocks(3);
    check(outputs_in_reset(), "outputs not in discharge at reset");
    #2 RST_N = 1'b1;
    park_window("after reset", 1'b1);
    clocks(4);
    array.load_seed(99);
    normal_use("first use");

    // after the hold, and a reset with WL_PARK high in the discharge
    PWRUP = 1'b0;
    park_window("after the hold", 1'b0);
    clocks(4);
    normal_use("second use");
    PWRUP = 1'b0;
    `WAIT_UNTIL(WL_PARK === 1'b1, REDISCHARGE_CYCLES + 6, "no WL_PARK before the reset")
    PWRUP = 1'b1;
    RST_N = 1'b0;
    #0.5;
    check(outputs_in_reset(), "reset with WL_PARK high: outputs not in discharge");
    clocks(3);
    #2 RST_N = 1'b1;
    clear_counts();
    park_window("after the reset in the discharge", 1'b1);
    check(HDR_ON === 1'b1 && header_rise_time == park_fall_time, "header not on as WL_PARK fell");

    // a use cut short in the write-back, then a reset in the first cycle of idle with WL_PARK high
    `WAIT_UNTIL(writes == 5, WAIT_RAMP + 40, "write-back not reached")
    PWRUP = 1'b0;
    park_window("after a use cut short", 1'b0);
    clocks(4);
    check(WL_PARK === 1'b0 && DIS === 1'b0 && HDR_ON === 1'b0, "WL_PARK, DIS or the header high in idle");
    array.load_seed(100);
    PWRUP = 1'b1;
    `WAIT_UNTIL(DIS === 1'b1, 4 + WAKE_CYCLES, "no fresh discharge")
    `WAIT_UNTIL(DIS === 1'b0, DIS_CYCLES + 2, "fresh discharge did not end")
    check(WL_PARK === 1'b1 && int'(dut.state) == STATE_IDLE, "WL_PARK low in the first cycle of idle");
    RST_N = 1'b0;
    #0.5;
    check(outputs_in_reset(), "reset in the first cycle of idle: outputs not in discharge");
    clocks(3);
    #2 RST_N = 1'b1;
    clear_counts();
    park_window("after the reset in idle", 1'b1);
    `WAIT_UNTIL(DONE === 1'b1, WAIT_RAMP + 48 + 272 + 4, "DONE did not rise")
    check(stream_errors(0, 1'b0) == 0 && capture_count == 256 && FAIL === 1'b0, "wrong stream");
    power_down("power-down");
    end_case("wl_park_ends_every_discharge");
  endtask

  task automatic case_continuous_checks();
    start_case();
    check(array.overlap_errors == 0, $sformatf("%0d overlaps", array.overlap_errors));
    check(array.wordline_pulses > 1000 && array.write_pulses > 100 && array.precharge_cuts > 1000,
          "too little activity for the check to mean anything");
    end_case("precharge_never_overlaps_wordline_or_driver");

    start_case();
    check(array.clamp_errors == 0, $sformatf("%0d ns with the clamp on and the switch on", array.clamp_errors));
    check(array.clamp_turn_ons > 10 && array.gate_low_seen, "clamp or header never exercised");
    end_case("clamp_never_on_with_gate_low");

    start_case();
    check(array.rail_errors == 0, $sformatf("%0d word lines on a rail below 98%%", array.rail_errors));
    end_case("rail_up_before_first_access");

    start_case();
    check(array.decoder_errors == 0, $sformatf("%0d accesses without exactly one word line", array.decoder_errors));
    end_case("one_word_line_per_access");

    start_case();
    check(array.header_errors == 0 && order_errors == 0,
          $sformatf("%0d overlaps of DIS and HDR_ON, %0d order errors", array.header_errors, order_errors));
    end_case("discharge_and_header_exclusive");

    start_case();
    check(x_errors == 0, x_first);
    end_case("no_x_after_reset");

    start_case();
    check(park_errors == 0, $sformatf("%0d errors: %s", park_errors, park_first));
    check(park_cycles_judged > 10000 && park_high_judged > 300 && park_rises > 100,
          "too few discharges for the check to mean anything");
    end_case("wl_park_only_at_the_end_of_discharge");

    start_case();
    check(header_gap_errors == 0, $sformatf("%0d header rises: %s", header_gap_errors, header_gap_first));
    check(header_rises > 100, "too few power-ups for the check to mean anything");
    end_case("header_one_cycle_after_discharge");

    start_case();
    check(sleep_state_errors == 0, $sformatf("%0d samples: %s", sleep_state_errors, sleep_state_first));
    check(sleep_rises > 20 && sleep_falls > 20 && ramp_sleep_samples > 1000,
          "too little sleep for the check to mean anything");
    end_case("sleep_only_in_idle_ramp_and_hold");

    start_case();
    check(wake_errors == 0, $sformatf("%0d changes: %s", wake_errors, wake_first));
    check(array.asleep_accesses == 0, $sformatf("%0d access cycles with VDDP down", array.asleep_accesses));
    check(reset_wakes > 10 && header_rises > 20, "too few resets or power-ups for the check to mean anything");
    end_case("no_driver_change_asleep_or_waking");

    start_case();
    check(awake_ramp_errors == 0, $sformatf("%0d header rises: %s", awake_ramp_errors, awake_ramp_first));
    check(header_rises > 100, "too few power-ups for the check to mean anything");
    end_case("header_rises_asleep");

    start_case();
    check(hold_en_errors == 0, $sformatf("%0d errors: %s", hold_en_errors, hold_en_first));
    check(array.vssa_ramp_errors == 0, $sformatf("%0d ns of ramp with VSSA raised", array.vssa_ramp_errors));
    check(array.vssa_access_errors == 0,
          $sformatf("%0d accesses or drives with VSSA raised", array.vssa_access_errors));
    check(hold_en_rises > 20 && hold_en_falls > 20 && array.raised_holds > 20,
          "too few holds for the check to mean anything");
    end_case("vssa_raised_only_in_the_hold");
  endtask

  // WATCHDOG
  initial begin
    #(5ms);
    $display("FAIL watchdog: simulation still running at 5 ms");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

  // MAIN
  initial begin
    clocks(5);
    RST_N = 1'b1;
    rules_armed = 1'b1;

    case_normal_use();
    case_verify_error();
    case_test_loopback();
    case_test_write();
    case_tm_change();
    case_reset_every_state();
    case_pwrup_fall_every_state();
    case_pwrup_rise_in_discharge();
    case_shortest_low();
    case_no_leak();
    case_sleep_from_hold();
    case_sleep_to_header();
    case_sleep_to_discharge();
    case_pwrup_fall_in_ramp();
    case_reset_in_hold();
    case_pwrup_rise_in_wake();
    case_pwrup_in_long_idle();
    case_park_window();
    case_continuous_checks();

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
