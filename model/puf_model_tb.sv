`timescale 1ns/1ps

// Real-number model of the array around the controller: one use, the life in the hold, and agreement.
module puf_model_tb;

  localparam real PERIOD     = 20.0;
  localparam real LIFE_YEARS = 10.0;

  // NBTI MAGNITUDES
  // A in V/s^0.25 at 1.2 V and 300 K, low, mid and high; model/README.md gives their derivation.
  real   magnitude [3];
  string magnitude_name [3];

  task automatic set_magnitudes();
    magnitude[0] = 1.54e-6;
    magnitude[1] = 9.28e-6;
    magnitude[2] = 3.71e-5;
    magnitude_name[0] = "low";
    magnitude_name[1] = "mid";
    magnitude_name[2] = "high";
  endtask

  // CONTROLLER AND ARRAY
  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        PWRUP = 1'b0;
  wire  [15:0] Q;
  wire         SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP, HOLD_EN, ACLK, RD, WR;
  wire  [3:0]  ROW;
  wire  [15:0] D;

  puf_ctrl dut (
    .CLK(CLK), .RST_N(RST_N), .PWRUP(PWRUP), .TM(1'b0), .SCAN_IN(1'b0), .Q(Q),
    .SCAN_OUT(SCAN_OUT), .SCAN_VALID(SCAN_VALID), .DONE(DONE), .FAIL(FAIL),
    .HDR_ON(HDR_ON), .DIS(DIS), .WL_PARK(WL_PARK), .SLEEP(SLEEP), .HOLD_EN(HOLD_EN), .ACLK(ACLK),
    .RD(RD), .WR(WR), .ROW(ROW), .D(D)
  );

  puf_array array (
    .HDR_ON(HDR_ON), .DIS(DIS), .WL_PARK(WL_PARK), .SLEEP(SLEEP), .HOLD_EN(HOLD_EN), .ACLK(ACLK),
    .RD(RD), .WR(WR), .ROW(ROW), .D(D), .Q(Q)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // SCAN CAPTURE
  bit captured [256];
  int capture_count = 0;

  always @(negedge CLK)
    if (SCAN_VALID === 1'b1) begin
      if (capture_count < 256)
        captured[capture_count] = SCAN_OUT;
      capture_count++;
    end

  // SETTINGS
  string draws_path, other_draws_path, cell_path, cell_25_path, states_path;
  real   hold_v, temp_c;
  bit    have_states;

  task automatic read_settings();
    if (!$value$plusargs("draws=%s", draws_path) || !$value$plusargs("cell=%s", cell_path) ||
        !$value$plusargs("cell_25=%s", cell_25_path) || !$value$plusargs("hold_v=%f", hold_v) ||
        !$value$plusargs("temp=%f", temp_c))
      $fatal(1, "puf_model_tb: needs +draws, +cell, +cell_25, +hold_v and +temp");
    have_states = $value$plusargs("states=%s", states_path);
    if (have_states && !$value$plusargs("other_draws=%s", other_draws_path))
      $fatal(1, "puf_model_tb: +states needs +other_draws");
    if (!(hold_v > 0.0 && hold_v < 2.0) || temp_c < -60.0 || temp_c > 150.0)
      $fatal(1, "puf_model_tb: hold_v %f V or temp %f C out of range", hold_v, temp_c);
  endtask

  // TIME ZERO
  task automatic time_zero(input string cell_file);
    array.load_draws(draws_path);
    array.load_cell(cell_file);
    array.apply_offsets();
    array.set_reference();
  endtask

  function automatic int pattern_ones();
    int ones;
    ones = 0;
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        ones += array.powerup_pattern[r][c];
    return ones;
  endfunction

  function automatic real mean_abs_offset();
    real sum, value;
    sum = 0.0;
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++) begin
        value = array.cell_offset(r, c);
        sum += (value < 0.0) ? -value : value;
      end
    return sum / 256.0;
  endfunction

  // ONE USE
  // Power-up, write-back with verify and the serial shift-out, then the hold.
  int stream_errors, held_errors;
  logic [15:0] held [16];

  task automatic full_use();
    repeat (3) @(negedge CLK);
    RST_N = 1'b1;
    wait (DIS === 1'b0);
    repeat (4) @(negedge CLK);
    PWRUP = 1'b1;
    fork
      wait (DONE === 1'b1);
      begin
        #(200us);
        $fatal(1, "puf_model_tb: DONE did not rise");
      end
    join_any
    disable fork;
    repeat (20) @(negedge CLK);
    stream_errors = (capture_count == 256) ? 0 : 256;
    for (int k = 0; k < 256 && capture_count == 256; k++)
      if (captured[k] !== array.powerup_pattern[k / 16][k % 16])
        stream_errors++;
    // Bits are counted one at a time, because Icarus' $countones miscounted an XOR of two rows.
    held_errors = 0;
    for (int r = 0; r < 16; r++) begin
      held[r] = array.cells[r];
      for (int c = 0; c < 16; c++)
        if (held[r][c] === array.powerup_pattern[r][c])
          held_errors++;
    end
    if (FAIL !== 1'b0)
      held_errors += 256;
  endtask

  // LIFE
  // The stored state comes from the power-up at the life temperature. Each reading is judged
  // against time zero at its own temperature, with the same aged draws.
  real rise [2][3];
  real rise_25 [2][3];
  real distance_25 [2][3];
  real shift [3];

  task automatic life(input int level, input bit write_back);
    real zero, aged;
    logic [15:0] stored [16];

    time_zero(cell_path);
    for (int r = 0; r < 16; r++)
      stored[r] = write_back ? held[r] : array.powerup_pattern[r];
    zero = array.intra_distance();
    for (int r = 0; r < 16; r++)
      array.cells[r] = stored[r];
    array.age(shift[level]);
    aged = array.intra_distance();
    rise[write_back][level] = 100.0 * (aged - zero);

    time_zero(cell_25_path);
    zero = array.intra_distance();
    for (int r = 0; r < 16; r++)
      array.cells[r] = stored[r];
    array.age(shift[level]);
    aged = array.intra_distance();
    rise_25[write_back][level] = 100.0 * (aged - zero);
    distance_25[write_back][level] = 100.0 * aged;
  endtask

  // LIFE CURVE
  // Intra-distance at the corner temperature after each span of the hold, for the datasheet's plot.
  task automatic life_curve(input int level, input bit write_back);
    real spans [6] = '{0.0, 0.001, 0.01, 0.1, 1.0, 10.0};
    logic [15:0] stored [16];

    time_zero(cell_path);
    for (int r = 0; r < 16; r++)
      stored[r] = write_back ? held[r] : array.powerup_pattern[r];
    foreach (spans[k]) begin
      time_zero(cell_path);
      for (int r = 0; r < 16; r++)
        array.cells[r] = stored[r];
      array.age(array.nbti_shift(magnitude[level], spans[k], hold_v, temp_c));
      $display("life %s %s years %0.3f intra_distance_pct %0.6f", write_back ? "wb" : "nowb",
               magnitude_name[level], spans[k], 100.0 * array.intra_distance());
    end
  endtask

  // AGREEMENT
  // The transistor ramp's states, one line a cell: row, column, value.
  bit ramp_state [16][16];

  task automatic load_states();
    int file, count, row, column, value, lines;
    bit seen [16][16];
    string line;
    file = $fopen(states_path, "r");
    if (file == 0)
      $fatal(1, "puf_model_tb: cannot open states file %s", states_path);
    foreach (seen[r, c]) seen[r][c] = 1'b0;
    lines = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%d %d %d", row, column, value);
      if (count != 3 || row < 0 || row > 15 || column < 0 || column > 15 || value < 0 || value > 1 ||
          seen[row][column])
        $fatal(1, "puf_model_tb: bad line in %s: %s", states_path, line);
      seen[row][column] = 1'b1;
      ramp_state[row][column] = value;
      lines++;
    end
    $fclose(file);
    if (lines != 256)
      $fatal(1, "puf_model_tb: %s holds %0d cells, not 256", states_path, lines);
  endtask

  function automatic real agreement_pct();
    int same;
    same = 0;
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        same += (array.powerup_pattern[r][c] == ramp_state[r][c]);
    return 100.0 * same / 256.0;
  endfunction

  // MAIN
  real intra_zero, intra_zero_25, agreement, agreement_wrong_sign, agreement_other_seed;
  int  ones;

  initial begin
    set_magnitudes();
    read_settings();

    time_zero(cell_path);
    ones = pattern_ones();
    intra_zero = array.intra_distance();
    $display("model hw = %0.6f", ones / 256.0);
    $display("model offset_mean_abs_mv = %0.6f", 1000.0 * mean_abs_offset());
    $display("model noise_sigma_mv = %0.6f", 1000.0 * array.noise_sigma);
    $display("model intra_distance_pct = %0.6f", 100.0 * intra_zero);
    full_use();
    $display("model stream_errors = %0d", stream_errors);
    $display("model held_errors = %0d", held_errors);

    time_zero(cell_25_path);
    intra_zero_25 = array.intra_distance();
    $display("model intra_distance_25c_pct = %0.6f", 100.0 * intra_zero_25);

    for (int m = 0; m < 3; m++) begin
      shift[m] = array.nbti_shift(magnitude[m], LIFE_YEARS, hold_v, temp_c);
      $display("model nbti_shift_%s_mv = %0.6f", magnitude_name[m], 1000.0 * shift[m]);
      life(m, 1'b1);
      life(m, 1'b0);
      $display("model wb_rise_%s_pct = %0.6f", magnitude_name[m], rise[1][m]);
      $display("model nowb_rise_%s_pct = %0.6f", magnitude_name[m], rise[0][m]);
      $display("model wb_rise_25c_%s_pct = %0.6f", magnitude_name[m], rise_25[1][m]);
      $display("model nowb_rise_25c_%s_pct = %0.6f", magnitude_name[m], rise_25[0][m]);
      $display("model wb_distance_25c_%s_pct = %0.6f", magnitude_name[m], distance_25[1][m]);
      $display("model nowb_distance_25c_%s_pct = %0.6f", magnitude_name[m], distance_25[0][m]);
    end

    for (int m = 0; m < 3; m++) begin
      life_curve(m, 1'b1);
      life_curve(m, 1'b0);
    end

    // The wrong sign turns both pull-up threshold sensitivities around.
    if (have_states) begin
      load_states();
      time_zero(cell_path);
      agreement = agreement_pct();
      array.sensitivity[array.PULL_UP_LEFT] = -array.sensitivity[array.PULL_UP_LEFT];
      array.sensitivity[array.PULL_UP_RIGHT] = -array.sensitivity[array.PULL_UP_RIGHT];
      array.apply_offsets();
      agreement_wrong_sign = agreement_pct();
      array.load_draws(other_draws_path);
      array.load_cell(cell_path);
      array.apply_offsets();
      agreement_other_seed = agreement_pct();
      $display("model agreement_pct = %0.6f", agreement);
      $display("model agreement_wrong_sign_pct = %0.6f", agreement_wrong_sign);
      $display("model agreement_other_seed_pct = %0.6f", agreement_other_seed);
    end

    $display("model done");
    $finish(0);
  end

endmodule
