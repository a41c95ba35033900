Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan, and a
second set of cases came from a later reading of the plan. This table keeps every finding, its failing
case, the fix and what covers it now. "Not run yet" means what it says.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Write drivers fought the precharge for the 10 ns of CLK high, 120 to 400 pJ over 16 writes, and
       a single data rail could not hold both bit lines low in discharge.
     - Serious
     - puf_timer forms PCH_N, WLE and WEN with non-overlap from ACLK, DIS holds precharge off, and DT
       and DC both carry the DIS override.
     - Controller testbench case precharge_never_overlaps_wordline_or_driver (passes); block bench
       per_timer, minimum non-overlap 0.13 to 0.17 ns at all five corners; sequence bench figures
       energy_pj and discharge_max_mv (see the README for the runs).
   * - DR2
     - A clocked hold broke the standby row: PCH_N alone switched about 2 uA at 50 MHz.
     - Serious
     - ACLK is gated and idles high, so no transistor sees CLK in the hold, and CLK may stop there.
     - standby bench at ff_hot with every pin static (see the README for the figure).
   * - DR3
     - The model's agreement could not fail, because it took its offsets from the ramp it was compared
       with.
     - Serious
     - Offsets become a weighted sum of per-device draws with sensitivities from a one-cell run.
     - The model bench (model/README.md) measures 24 sensitivities on one bare cell at each corner and
       compares the model with a transistor ramp of the extracted core that it never reads. Its
       wrong-sign and other-seed agreements (32.8% and about 52% at tt) must stay below the limit, or
       the bench fails, and tests/model checks both on a recorded run. model_agreement itself is 94.5
       and 96.5% at tt, so it stands in signoff/pending.
   * - DR4
     - The fixed wait ended before the rail was up at ss_cold.
     - Serious
     - Header target of 98% of VDD within 0.9 us of HDR_ON at every corner, with a gate-to-VDDA MIM
       capacitor, and WAIT_RAMP of 96 cycles.
     - per_header_ramp: 399 to 525 ns at all five corners; every macro bench prints VDDA at the first
       word-line rise.
   * - DR5
     - A reset skipped the discharge, so the next power-up followed the written inverse.
     - Serious
     - Reset is the discharge state, DIS_CYCLES run after its release before PWRUP is honoured, and the
       header gates its clamp on the switch gate.
     - Controller testbench cases reset_in_every_state and clamp_never_on_with_gate_low (pass); the
       transistor run ``make reset-hold`` (result below).
   * - DR6
     - The CPU budget left out the planted faults and underestimated the sequence.
     - Serious
     - No transistor sees CLK outside accesses, faults go on short benches, and no run may exceed 12
       minutes.
     - doc/cpu.md records the whole sign-off run.
   * - DR7
     - discharge_max_mv sat at the solver's floor, and a crossing measure failed on nodes already low.
     - Minor
     - Largest abs(V) by find-at, listed in as_printed, beside the time at which the last node crossed
       50 mV; a node still above 50 mV is counted as stuck.
     - Measurement tests sequence_negative_node and sequence_stuck_node (pass).
   * - DR8
     - A 15 ns PWRUP low left the controller in the hold with a stale DONE.
     - Minor
     - PWRUP must stay low for 4 cycles, and CLK must run through the discharge.
     - Controller testbench case shortest_pwrup_low (passes).
   * - DR9
     - A layout fault could crash the probes of storage nodes inside cells.
     - Minor
     - The layout script labels every storage node in the top cell.
     - layout/puf_core.py labels every storage node xr{row}c{col}_q and _qb in the top cell, and the
       macro benches and the model probe those names on the extracted core.
   * - DR10
     - Standby lines were short: column latches, dummy cells and stdcells at ff_hot.
     - Minor
     - Dummies tied to VSS and the standby table re-budgeted.
     - Block bench per_standby shows the decoder and timer at 629 nA against their budget; open in
       signoff/pending and the failure log.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ROW stepped while the old word line was still up, so a row could be written with its neighbour's
       data and then verified as if it were its own.
     - Serious
     - ACLK now idles high and falls only for the second half of an access, so the access window closes
       on ACLK's rise whatever the next cycle is. ROW, RD, WR and D pass through latches in puf_macro
       that are open only while the word line and WEN are down (LE from puf_timer).
     - Controller testbench case one_word_line_per_access against the stand-in; the flow constraint of
       these outputs against ACLK, in flow/puf_ctrl.sdc, is met in the flow bench at slow and fast.
   * - 2
     - The aging rows pass by construction and miss a cell that holds its hot value for life.
     - Serious
     - The model will store the inverse of the state at the life temperature, judge the distance after
       life at the corner temperature against the time-zero response there, and print the 25 C reading
       beside it (this follows DR16, which showed that a 25 C reference fails on physics).
     - The model bench stores the inverse of the state at the life temperature, judges the aging
       rows at the corner temperature against time zero there, and prints the 25 C reading beside
       them (model/README.md).
   * - 3
     - Rows that must be extracted are held only in a configuration of kind models, so they can pass on
       a schematic.
     - Serious
     - A configuration of kind analog for puf_core carries the drawn core's checks and the layout
       fault, and the macro benches run on its extraction.
     - signoff/puf_core.toml, of kind analog, carries the drawn core's DRC, LVS, extraction,
       core_powerup_hw and the planted layout fault; the macro benches of signoff/humvert.toml run on
       the extracted core (README, Results).

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR11
     - The array alone draws 1.12 uA at ff_hot (4.4 nA a cell with its bit lines at VDD), so no trim of
       the periphery closes the standby row.
     - Serious
     - VSSA raised to about 0.25 V in the hold by puf_footer, and VDDP switched off by puf_sleep.
     - puf_footer raises VSSA to 0.23 to 0.27 V in the hold and puf_sleep switches VDDP off; the pull-up
       keeps its 0.13 um length because a longer one worsens the drift (doc/drift_study.md). standby
       at ff_hot on the extracted core 0.844 and 0.825 uA with no storage node lost; the cells draw
       651 to 671 nA against the 360 nA of the plan's table, because the bit lines settle near VDDP in
       the hold (doc/runs.md, Hold).
   * - DR12
     - The default charge tolerance lies above every charge of a cell, so the whole-macro ramp reached
       the cells' resolution in 5 ns steps and stopped.
     - Serious
     - chgtol 1e-18 with trtol 3 in the powerup, tempdrift, read and response decks. Newton failures
       in the resolution never recover, which is why the step must stay short there.
     - doc/failures.md and doc/runs.md: on the extracted core power-up runs through at all five
       corners on both samples at trtol 1; six of the ten tempdrift runs stop in one of their ramps at
       trtol 3; a use does not fit 12 minutes.
   * - DR13
     - At ss_cold Sparse 1.3 spent most of a ramp re-pivoting to 63,344 fill-ins.
     - Serious
     - KLU in every transistor deck that ramps the rail; the noise bench keeps Sparse 1.3 because KLU
       breaks .noise.
     - The decks' own option lines; powerup at ss_cold in about 4 minutes (doc/runs.md).
   * - DR14
     - HDR_ON buffered on VDDP sags with VDDP in the hold, the header opens and its clamp empties the
       array.
     - Serious
     - SLEEP, HDR_ON and the footer's control are buffered on VDD.
     - puf_macro buffers SLEEP and HDR_ON with sg13g2_buf_2 on VDD, and the footer's gate runs on VDD;
       the standby run holds every cell with VDDP at 18 mV.
   * - DR15
     - The hold voltage came from a transient at ff_hot, which never reaches the hold point at a cold
       corner.
     - Serious
     - An operating point of the array in the hold at every corner, with the cell states as nodesets.
     - With nodesets the operating point went through gmin stepping and left every cell at q = qb, so
       per_hold_op sets the states by .ic and runs 20 ms until VSSA moves less than 0.001 mV in 5 ms:
       VDDA - VSSA 0.79 to 1.22 V over the five corners, every cell kept (doc/runs.md, Hold). The model,
       reads the same 20 ms transient in its own hold deck (0.68 V at ff_hot to 0.98 V at tt).
   * - DR16
     - A 25 C reference makes the write-back row fail on cells that flip with temperature.
     - Serious
     - The aging rows judge the distance at the corner temperature against the time-zero response at
       that temperature; the 25 C reading after life is printed beside them.
     - The model bench prints the aging rows at the corner temperature and, beside them,
       wb_rise_25c and nowb_rise_25c, which gate nothing (datasheet, Model results).
   * - DR17
     - The controller's own flops may leak more than 1 uA at ff_hot in the hold.
     - Serious
     - Its mapped netlist is run in ngspice at ff_hot in the hold and printed beside standby_current.
     - make ctrl-hold runs the flow's mapped netlist on transistors at ff_hot in the hold: 14.57 uA
       with CLK stopped low, far over the array's 1 uA, given beside standby_current in the README
       and the datasheet.
   * - DR18
     - Precharge and drivers conduct together while VDDP returns.
     - Minor
     - SLEEP falls WAKE_CYCLES = 8 cycles before DIS rises and more than WAKE_CYCLES before the first
       access (the ramp itself now runs with SLEEP high, DR22); under RST_N a transistor run must show
       the discharge and the crossover.
     - Controller testbench cases sleep_leads_discharge_from_hold, ramp_asleep_then_wake_before_access,
       discharge_follows_wake_from_ramp, pwrup_fall_early_and_late_in_ramp,
       reset_in_hold_drops_sleep_with_dis, pwrup_rise_during_wake, sleep_only_in_idle_ramp_and_hold and
       no_driver_change_asleep_or_waking (pass). make
       reset-under-hold, schematic at tt (two samples), ss_cold and ff_hot: every node under 0.011 mV
       when DIS falls; precharge and the drivers overlap for 2.3 to 5 ns while VDDP returns, lifting the
       bit lines to 0.27 to 0.45 V (doc/runs.md, Reset under the hold).
       On the new cell, header and footer (extracted core): every node within 0.014 mV of VSS as DIS
       falls, the crossover 2.3 to 4.9 ns with the bit lines up to 539 mV at ff_hot (doc/runs.md).
   * - DR19
     - No mode reads the array after a hold, so the hold cannot be tested in production.
     - Minor
     - None in this release; a test-mode hold is planned beyond the specification.
     - Nothing.
   * - DR20
     - VDDA dips to about -80 mV at the start of a ramp at tt, with the gate about 55 mV above VDD
       earlier.
     - Minor
     - The dip at the start of a ramp is not shown or removed yet. The swing of VDDA between +106 and
       -79 mV at the first controller edge of a use came from the word lines rising with DIS before
       precharge was off. The decoder now raises them only with WLE, after precharge is off and the
       drivers are on, and the swing is +20 and -8 mV at tt (doc/failures.md).
     - per_timer and per_rowdec (discharge order), doc/failures.md. The ramp dip is measured and not
       removed: the power-up deck prints it on the extracted core, 57 mV at tt, 93 mV at ss_cold,
       70 mV at sf_cold, 16 mV at fs_hot and none at ff_hot, and per_header_ramp prints 39 mV with the
       gate 47 mV above VDD at tt on a 0.5 pF load. It forward-biases the array's n-well by at most
       93 mV, for the header's dead time, and the power-up weight stays between 0.449 and 0.512. The
       waveform of the tt run shows the cause: HDR_ON couples through the gate capacitance of the long
       pull-down and lifts the switch gate 53 mV above VDD, and as the gate then falls towards
       VDD - |Vtp| the ramp capacitor carries that fall onto the floating rail. A faster header ramp made it
       deeper, and a form that removes it is not found yet, so it stays in signoff/pending. The reset
       run also shows VDDA lifted about 100 mV above VDD for 1.5 ns as the header gate rises.
       Closed by the header of the third round: the rail clamp now holds VDDA through the gate's first
       fall and lets go once a copy of the switch conducts, and the gate's current source sits below an
       enable, so the HDR_ON edge no longer reaches the gate. The power-up deck on the extracted core
       gives a dip of 7.8 to 8.5 mV at the five corners, and per_header_ramp 5.7 to 10.1 mV at every
       corner and crossing, with the gate 8.7 to 16.6 mV above VDD.

Findings of the third reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR21
     - The cell let its NMOS decide when hot: 13 to 31% of the bits moved between 25 and 110 C.
     - Serious
     - Pull-down 1.50/0.13 um and access 0.30/0.13 um with the pull-up at 0.15/0.13 um, a rail ramp of
       12.5 to 18 ns, and a start with the periphery asleep.
     - tempdrift on the extracted core at five corners and two seeds (doc/runs.md): cold at most 3.9%,
       hot at most 5.1%, any 2.0 to 7.4% on nine runs and 8.6% at ff_hot sample 2, so drift_any stays
       in signoff/pending with three recorded attempts. Bare cells: col_drift_cells at five corners
       and two seeds, at most 6.6% any.
   * - DR22
     - Idle with the bit lines at VDD and the rail clamped would charge the storage nodes.
     - Serious
     - The rail ramps with the periphery asleep: HDR_ON rises with SLEEP high, SLEEP falls 87 cycles
       later, and the footer has its own control, HOLD_EN. The power-up benches start from the idle
       operating point. Open: VDDP floats after SLEEP rises, so a ramp that follows a discharge closely
       still sees bit lines near VDD.
     - powerup prints the start of the 512 nodes: the largest 0.03 to 0.87 mV, mean split 3 to 121 uV
       (extracted, five corners). Controller testbench cases header_rises_asleep and
       ramp_asleep_then_wake_before_access (pass). vddp_float_after_sleep in signoff/pending.
   * - DR23
     - A cell chosen on a 16 ns ramp had no margin on the header's slower ramp.
     - Serious
     - The header ramps in 12.5 to 18 ns at the five corners with the array as load, and the cell was
       chosen on a 20 ns ramp (10 to 90%).
     - powerup (ramp_ns) on the extracted core, per_header_ramp at every corner and crossing; three
       crossings leave the window (header_ramp_window_crossings in signoff/pending).
   * - DR24
     - The drift's NMOS break the standby row.
     - Serious
     - Thick-oxide footer switch and a long-channel clamp, so VSSA rises to about 0.64 V at ff_hot and
       stays near 0.22 V cold; the header's always-on part falls to 24 nA; the bit lines stay low in
       the hold.
     - standby on the extracted core at ff_hot: 0.78 and 0.79 uA, no node lost; per_standby splits it
       (cells 614 nA, bit-line loads 15 nA, sleep switch 29 nA, header and buffers 141 nA before the
       new header, footer 3 nA, schematic).
   * - DR25
     - An operating point left every cell at q = qb, so it could not give the hold point.
     - Serious
     - per_hold_op runs a 20 ms transient, counts a cell as kept only while its split stays above half
       of VDDA - VSSA, and prints VDDA - VSSA.
     - The rows hold_cells_kept and hold_voltage of signoff/humvert.toml at five corners with two seeds.
   * - DR26
     - The accesses, not the ramp, make a use long.
     - Serious
     - Not built yet: the cost of an access is the next work.
     - function_typical and the sequence rows in signoff/pending.
   * - DR27
     - The drawn core's row was judged at tt only.
     - Minor
     - The locked row names tt, ss_cold and ff_hot.
     - signoff/puf_core.toml: core_powerup_hw 0.477 to 0.555 at the three corners, both seeds.
   * - DR28
     - The CPU table exceeded its own bound.
     - Minor
     - Each bench's minutes come from its measured time (doc/cpu.md); the sequence line stays the one to
       cut.
     - doc/cpu.md.
   * - DR29
     - Ramps after a discharge started 90 to 103 mV below VSS, so responses depended on time since
       discharge.
     - Serious
     - WL_PARK parks the word lines near one threshold; every ramp follows a discharge by one cycle.
     - discharge_ramp_drift, discharge_ramp_repeat.
   * - DR30
     - Sense latches holding different data at the two ramps change a few cells at ff_hot.
     - Serious
     - None yet. SLEEP clamps every Q against the latches while VDDP floats.
     - second_powerup, failing, in signoff/pending.

Reset in the hold on transistors
--------------------------------

``make reset-hold`` runs the deck benches/reset_hold.sp at tt with both mismatch samples: a use up to the
hold, a 200 ns reset pulse with PWRUP held high, then the discharge and a second power-up, with the
second state compared cell by cell with the first (at most 2 bits may differ). We ran it once, at low
priority beside a whole sign-off run: both samples ran past the 12-minute limit, so DR5 has no
transistor result yet. The same mismatch samples stop in ngspice at the first rail ramp of the response
and sequence decks (doc/failures.md), so the run is not expected to reach the reset until that is
mended.
