`timescale 1ns/1ps

module puf_array #(
  parameter string PATTERN_FILE = ""
) (
  input  logic        HDR_ON,
  input  logic        DIS,
  input  logic        WL_PARK,   // not modelled
  input  logic        SLEEP,
  input  logic        HOLD_EN,
  input  logic        ACLK,
  input  logic        RD,
  input  logic        WR,
  input  logic [3:0]  ROW,
  input  logic [15:0] D,
  output logic [15:0] Q
);

  localparam real VDD          = 1.2;
  localparam real VTP          = 0.4;
  localparam real GATE_FALL_NS = 300.0;
  localparam real GATE_RISE_NS = 50.0;
  localparam real RAIL_TAU_NS  = 60.0;
  localparam real CLAMP_TAU_NS = 20.0;
  localparam real DRAIN_NS     = 400.0;   // cell nodes drained after this much full discharge
  localparam real VDDP_RISE_NS = 100.0;   // periphery rail up after SLEEP falls
  localparam real VSSA_FALL_NS = 10.0;    // VSSA back at VSS after HOLD_EN falls

  // ARRAY STATE
  logic [15:0] powerup_pattern [16];
  logic [15:0] cells [16];
  logic        discharged = 1'b1;
  logic        stuck_enable = 1'b0;
  int          stuck_row = 0;
  int          stuck_col = 0;

  // CHECK COUNTERS
  int overlap_errors = 0;
  int clamp_errors = 0;
  int rail_errors = 0;
  int decoder_errors = 0;
  int header_errors = 0;
  int wordline_pulses = 0;
  int write_pulses = 0;
  int precharge_cuts = 0;
  int clamp_turn_ons = 0;
  bit gate_low_seen = 1'b0;
  int powerups = 0;
  int asleep_accesses = 0;
  int vssa_ramp_errors = 0;
  int vssa_access_errors = 0;
  int raised_holds = 0;

  // MISMATCH MODEL
  // A cell's offset is the weighted sum of its devices' mismatch draws, in volts of pull-up threshold,
  // positive toward q = 1. Positions: pull-up, pull-down and access, left (drives q) and right.
  localparam int  POSITIONS    = 6;
  localparam int  PARAMETERS   = 4 * POSITIONS;
  localparam int  PULL_UP_LEFT  = 0;
  localparam int  PULL_UP_RIGHT = 1;
  localparam real BOLTZMANN_EV = 8.617e-5;
  localparam real NBTI_EA_EV   = 0.1;
  localparam real NBTI_TIME_EXPONENT    = 0.25;
  localparam real NBTI_VOLTAGE_EXPONENT = 3.5;
  localparam real SECONDS_PER_YEAR      = 365.25 * 86400.0;

  real draw [16][16][PARAMETERS];   // delvto, factuo - 1, width and length change of the six positions
  real sensitivity [PARAMETERS];    // offset per unit draw
  real systematic = 0.0;            // offset of the cell without mismatch
  real noise_sigma = 1.0e-3;        // differential power-up noise, same units as the offset
  real weaken_sign = 1.0;           // sign of the delvto that weakens a PMOS

  function automatic real cell_offset(input int r, input int c);
    real sum;
    sum = systematic;
    for (int k = 0; k < PARAMETERS; k++)
      sum += sensitivity[k] * draw[r][c][k];
    return sum;
  endfunction

  // Complementary error function, fractional error below 1.2e-7 (Numerical Recipes, erfcc).
  function automatic real erfc(input real x);
    real z, t, result;
    z = (x < 0.0) ? -x : x;
    t = 1.0 / (1.0 + 0.5 * z);
    result = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
             t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
             t * (-0.82215223 + t * 0.17087277)))))))));
    return (x >= 0.0) ? result : 2.0 - result;
  endfunction

  function automatic real normal_cdf(input real z);
    return 0.5 * erfc(-z / $sqrt(2.0));
  endfunction

  // Probability that a power-up leaves q = 1.
  function automatic real probability_one(input int r, input int c);
    return normal_cdf(cell_offset(r, c) / noise_sigma);
  endfunction

  // Expected fraction of power-ups that differ from the reference, the power-up state of
  // set_reference.
  logic [15:0] reference [16];

  task automatic set_reference();
    for (int r = 0; r < 16; r++)
      reference[r] = powerup_pattern[r];
  endtask

  function automatic real intra_distance();
    real sum;
    sum = 0.0;
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        sum += reference[r][c] ? 1.0 - probability_one(r, c) : probability_one(r, c);
    return sum / 256.0;
  endfunction

  // NBTI threshold shift of a PMOS that stays on: A t^0.25 (V/1.2)^3.5 exp(-Ea/k (1/T - 1/300 K)).
  function automatic real nbti_shift(input real magnitude, input real years, input real hold_v,
                                     input real temp_c);
    real kelvin;
    kelvin = temp_c + 273.15;
    return magnitude * $pow(years * SECONDS_PER_YEAR, NBTI_TIME_EXPONENT) *
           $pow(hold_v / 1.2, NBTI_VOLTAGE_EXPONENT) *
           $exp(-NBTI_EA_EV / BOLTZMANN_EV * (1.0 / kelvin - 1.0 / 300.0));
  endfunction

  // The stored value decides which pull-up is on: q = 1 keeps the left one on.
  task automatic age(input real shift);
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        if (cells[r][c])
          draw[r][c][PULL_UP_LEFT] += weaken_sign * shift;
        else
          draw[r][c][PULL_UP_RIGHT] += weaken_sign * shift;
  endtask

  task automatic apply_offsets();
    for (int r = 0; r < 16; r++)
      for (int c = 0; c < 16; c++)
        powerup_pattern[r][c] = cell_offset(r, c) > 0.0;
  endtask

  // DRAWS FILE
  // One line a cell: row, column, then six values each of delvto in V, factuo less one, width change
  // and length change in m.
  task automatic load_draws(input string path);
    int  file, count, row, column, lines;
    real values [PARAMETERS];
    bit  seen [16][16];
    string line, extra;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "puf_array: cannot open draws file %s", path);
    foreach (seen[r, c]) seen[r][c] = 1'b0;
    lines = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%d %d %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %s",
                      row, column, values[0], values[1], values[2], values[3], values[4], values[5],
                      values[6], values[7], values[8], values[9], values[10], values[11], values[12],
                      values[13], values[14], values[15], values[16], values[17], values[18], values[19],
                      values[20], values[21], values[22], values[23], extra);
      if (count != 2 + PARAMETERS || row < 0 || row > 15 || column < 0 || column > 15 || seen[row][column])
        $fatal(1, "puf_array: bad line in %s: %s", path, line);
      seen[row][column] = 1'b1;
      for (int k = 0; k < PARAMETERS; k++)
        draw[row][column][k] = values[k];
      lines++;
    end
    $fclose(file);
    if (lines != 256)
      $fatal(1, "puf_array: %s holds %0d cells, not 256", path, lines);
  endtask

  // CELL FILE
  // Lines of NAME VALUE: sensitivity0 to sensitivity23, systematic, noise_sigma and weaken_sign.
  task automatic load_cell(input string path);
    int    file, count, index, found;
    real   value;
    string line, name, extra;
    bit    seen [PARAMETERS + 3];
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "puf_array: cannot open cell file %s", path);
    foreach (seen[k]) seen[k] = 1'b0;
    while ($fgets(line, file) != 0) begin
      if (line.len() <= 1 || line.substr(0, 0) == "#")
        continue;
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count != 2)
        $fatal(1, "puf_array: bad line in %s: %s", path, line);
      if (name == "systematic") index = PARAMETERS;
      else if (name == "noise_sigma") index = PARAMETERS + 1;
      else if (name == "weaken_sign") index = PARAMETERS + 2;
      else if (!(name.len() > 11 && name.substr(0, 10) == "sensitivity" &&
                 $sscanf(name.substr(11, name.len() - 1), "%d", index) == 1 && index >= 0 && index < PARAMETERS))
        $fatal(1, "puf_array: unknown name %s in %s", name, path);
      if (seen[index])
        $fatal(1, "puf_array: %s given twice in %s", name, path);
      seen[index] = 1'b1;
      if (index < PARAMETERS) sensitivity[index] = value;
      else if (index == PARAMETERS) systematic = value;
      else if (index == PARAMETERS + 1) noise_sigma = value;
      else weaken_sign = value;
    end
    $fclose(file);
    found = 0;
    foreach (seen[k]) found += seen[k];
    if (found != PARAMETERS + 3)
      $fatal(1, "puf_array: %s holds %0d values, not %0d", path, found, PARAMETERS + 3);
    if (!(noise_sigma > 0.0) || (weaken_sign != 1.0 && weaken_sign != -1.0))
      $fatal(1, "puf_array: %s needs a positive noise_sigma and a weaken_sign of 1 or -1", path);
  endtask

  // PATTERNS
  task automatic load_seed(input int seed);
    int state;
    state = seed;
    for (int r = 0; r < 16; r++)
      powerup_pattern[r] = 16'($random(state));
  endtask

  initial begin
    for (int r = 0; r < 16; r++)
      cells[r] = '0;
    load_seed(1);
    if (PATTERN_FILE != "")
      $readmemh(PATTERN_FILE, powerup_pattern);
    Q = '0;
  end

  // PERIPHERY RAIL
  // VDDP collapses as soon as SLEEP rises, and a SLEEP low shorter than the rise time never
  // brings it up. The clamps then hold word lines, WEN and SAE low and precharge on.
  logic vddp_up;

  assign #(VDDP_RISE_NS, 0) vddp_up = (SLEEP === 1'b0);

  // ARRAY GROUND
  // The footer lets VSSA rise while HOLD_EN is high, and pulls it back to VSS within a few ns of its
  // fall. An unknown HOLD_EN counts as raised.
  logic vssa_raised;

  assign #(0, VSSA_FALL_NS) vssa_raised = (HOLD_EN !== 1'b0);

  always @(posedge vssa_raised)
    raised_holds++;

  // TIMER
  logic a, a_delayed, dis_delayed, pch_n, wle, wle_delayed, wen, sae, le;
  logic [15:0] d_latched, dt, dc;
  logic [3:0]  row_latched;
  logic [15:0] wl;

  assign #1   a           = vddp_up & !ACLK & (RD | WR);
  assign #2   a_delayed   = a;
  assign #1   wle         = a & a_delayed;
  assign #2   wle_delayed = wle;
  assign #1   wen         = vddp_up & ((wle & WR) | DIS);
  assign #0.5 sae         = wle & wle_delayed & RD;
  assign #0.5 le          = !(a | a_delayed);

  // DIS also gets a non-overlap delay into PCH_N, so that precharge stays off
  // until every word line and WEN has fallen at the end of a discharge.
  assign #3   dis_delayed = DIS;
  assign #0.5 pch_n       = vddp_up & (a | a_delayed | DIS | dis_delayed);

  always_latch
    if (le) begin
      d_latched   <= D;
      row_latched <= ROW;
    end

  assign dt = d_latched | {16{DIS}};
  assign dc = ~d_latched | {16{DIS}};

  // ROW DECODER
  assign #1 wl = !vddp_up ? 16'h0000 : DIS ? 16'hffff : (wle ? (16'h0001 << row_latched) : 16'h0000);

  // HEADER AND RAIL
  real  gate = VDD;
  real  vdda = 0.0;
  logic gate_high = 1'b1;
  logic clamp;
  logic switch_on = 1'b0;
  logic rail_up = 1'b0;
  real  drain_ns = 0.0;

  assign #2 clamp = !HDR_ON & gate_high;

  function automatic bit settled();
    if (HDR_ON ? (gate > 0.0) : (gate < VDD))
      return 1'b0;
    if (switch_on && vdda < VDD)
      return 1'b0;
    if (clamp && vdda > 0.0)
      return 1'b0;
    if (DIS && !discharged)
      return 1'b0;
    return 1'b1;
  endfunction

  always begin
    if (settled())
      @(HDR_ON or DIS or clamp);
    #1;

    if (HDR_ON) gate = (gate > VDD / GATE_FALL_NS) ? gate - VDD / GATE_FALL_NS : 0.0;
    else        gate = (gate < VDD - VDD / GATE_RISE_NS) ? gate + VDD / GATE_RISE_NS : VDD;
    gate_high = gate > 0.9 * VDD;
    switch_on = gate < VDD - VTP;
    if (switch_on)
      gate_low_seen = 1'b1;

    if (switch_on)
      vdda = (VDD - vdda < 1e-3) ? VDD : vdda + (VDD - vdda) / RAIL_TAU_NS;
    if (clamp)
      vdda = (vdda < 1e-3) ? 0.0 : vdda - vdda / CLAMP_TAU_NS;

    // the clamp must never conduct while the switch is on
    if (clamp && switch_on)
      clamp_errors++;

    // the cells must resolve and settle with VSSA at VSS
    if (switch_on && vdda < 0.98 * VDD && vssa_raised)
      vssa_ramp_errors++;

    // drain of the cell nodes in discharge
    if (DIS && wl == 16'hffff && wen && dt == 16'hffff && dc == 16'hffff && vdda < 0.05)
      drain_ns += 1.0;
    else
      drain_ns = 0.0;
    if (drain_ns >= DRAIN_NS)
      discharged = 1'b1;

    // power-up state, or the old contents after a cut-short discharge
    if (!rail_up && vdda > 0.5 * VDD) begin
      rail_up = 1'b1;
      powerups++;
      if (discharged)
        for (int r = 0; r < 16; r++)
          cells[r] = powerup_pattern[r];
      discharged = 1'b0;
      apply_stuck();
    end else if (rail_up && vdda < 0.5 * VDD) begin
      rail_up = 1'b0;
    end
  end

  always @(posedge clamp)
    clamp_turn_ons++;

  // ACCESS
  task automatic apply_stuck();
    if (stuck_enable)
      cells[stuck_row][stuck_col] = powerup_pattern[stuck_row][stuck_col];
  endtask

  function automatic bit one_hot(input logic [15:0] lines);
    return lines != 16'h0000 && (lines & (lines - 16'h0001)) == 16'h0000;
  endfunction

  always @(posedge wle) begin
    wordline_pulses++;
    if (vdda < 0.98 * VDD)
      rail_errors++;
  end

  // A word line, a driver or an access clock with VSSA raised reads or writes against a lifted ground.
  always @(posedge wle or posedge wen)
    if (vssa_raised)
      vssa_access_errors++;

  always @(negedge ACLK)
    if (ACLK === 1'b0 && vssa_raised)
      vssa_access_errors++;

  always @(posedge pch_n)
    precharge_cuts++;

  // An access clock with VDDP down leaves the sense latches and Q unknown.
  always @(negedge ACLK)
    if (ACLK === 1'b0 && vddp_up !== 1'b1) begin
      asleep_accesses++;
      Q <= 'x;
    end

  always @(negedge vddp_up)
    Q <= '0;

  always @(posedge sae) begin
    if (!one_hot(wl)) begin
      decoder_errors++;
    end else begin
      for (int r = 0; r < 16; r++)
        if (wl[r])
          Q <= #0.5 cells[r];
    end
  end

  always @(posedge wen) begin
    if (!DIS) begin
      write_pulses++;
      if (!one_hot(wl))
        decoder_errors++;
      for (int r = 0; r < 16; r++)
        if (wl[r])
          cells[r] = dt & ~dc;
      apply_stuck();
    end
  end

  // CONTINUOUS CHECKS
  logic overlap;
  assign overlap = !pch_n && (wl != 16'h0000 || wen);

  // Zero-time races between the delayed assigns are not overlaps, so a hit must last 50 ps.
  always @(posedge overlap) begin
    #0.05;
    if (overlap)
      overlap_errors++;
  end

  logic header_clash;
  assign header_clash = HDR_ON & DIS;

  always @(posedge header_clash) begin
    #0.05;
    if (header_clash)
      header_errors++;
  end

endmodule
