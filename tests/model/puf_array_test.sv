`timescale 1ns/1ps

// Known answers of the array model's offsets, noise, NBTI shift and ageing.
module puf_array_test;

  logic [15:0] Q;

  puf_array array (
    .HDR_ON(1'b0), .DIS(1'b0), .WL_PARK(1'b0), .SLEEP(1'b1), .HOLD_EN(1'b0), .ACLK(1'b1), .RD(1'b0), .WR(1'b0),
    .ROW(4'd0), .D(16'd0), .Q(Q)
  );

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input real value, input real expected, input real tolerance);
    real error;
    error = value - expected;
    if (error < 0.0) error = -error;
    if (error <= tolerance) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %g, expected %g", name, value, expected);
    end
  endtask

  string draws_path, cell_path;
  real   expected;

  initial begin
    if (!$value$plusargs("draws=%s", draws_path) || !$value$plusargs("cell=%s", cell_path))
      $fatal(1, "puf_array_test: needs +draws and +cell");
    array.load_draws(draws_path);
    array.load_cell(cell_path);
    array.apply_offsets();
    array.set_reference();

    // OFFSETS
    check("offset of a stronger left pull-up", array.cell_offset(0, 0), 0.010, 1e-12);
    check("offset of a stronger right pull-up", array.cell_offset(3, 5), -0.004, 1e-12);
    check("power-up value 1", array.powerup_pattern[0][0], 1.0, 0.0);
    check("power-up value 0", array.powerup_pattern[3][5], 0.0, 0.0);

    // NOISE
    check("probability of 1 at two sigma", array.probability_one(0, 0), 0.9772499, 1e-6);
    check("probability of 1 at -0.8 sigma", array.probability_one(3, 5), 0.2118554, 1e-6);
    expected = (254.0 * 0.5 + (1.0 - 0.9772499) + 0.2118554) / 256.0;
    check("intra-distance against the power-up state", array.intra_distance(), expected, 1e-6);

    // NBTI SHIFT
    check("shift at 1.2 V and 300 K", array.nbti_shift(1e-5, 1.0, 1.2, 26.85), 7.495075e-4, 1e-8);
    check("shift at 0.6 V", array.nbti_shift(1e-5, 1.0, 0.6, 26.85), 7.495075e-4 * 0.0883883, 1e-9);
    check("shift at 110 C", array.nbti_shift(1e-5, 1.0, 1.2, 110.0), 7.495075e-4 * 2.315188, 2e-8);
    check("shift after 16 years", array.nbti_shift(1e-5, 16.0, 1.2, 26.85), 2.0 * 7.495075e-4, 1e-8);

    // AGEING
    // A stored 1 keeps the left pull-up on, so the cell that prefers 1 loses 3 mV of its margin;
    // the stored 0 of the other ages its right pull-up, which also moves it toward the opposite value.
    for (int r = 0; r < 16; r++)
      array.cells[r] = '0;
    array.cells[0][0] = 1'b1;
    array.age(0.003);
    check("aged offset with a stored 1", array.cell_offset(0, 0), 0.007, 1e-12);
    check("aged offset with a stored 0", array.cell_offset(3, 5), -0.001, 1e-12);
    check("aged offset of an idle cell", array.cell_offset(8, 8), 0.003, 1e-12);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
