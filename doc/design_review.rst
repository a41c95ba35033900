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
     - Not built: the model and its wrong-sign and other-seed tests stand in signoff/pending.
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
     - Not built: the layout stands in signoff/pending.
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
       these outputs against ACLK stands in signoff/pending until the flow exists.
   * - 2
     - The aging rows pass by construction and miss a cell that holds its hot value for life.
     - Serious
     - The model will take the time-zero 25 C response as its reference, store the inverse of the state
       at the life temperature, and report the distance after life at 25 C and at the corner.
     - Not built: the rule stands in signoff/pending with the model.
   * - 3
     - Rows that must be extracted are held only in a configuration of kind models, so they can pass on
       a schematic.
     - Serious
     - A configuration of kind analog for puf_core will carry the extracted rows and the layout fault.
       Until then each such row also stands under a key of its own in signoff/pending, met or not.
     - signoff/pending (extracted_powerup_hw, extracted_drift, extracted_read_access,
       extracted_standby_current, analog_configuration).

Reset in the hold on transistors
--------------------------------

``make reset-hold`` runs the deck benches/reset_hold.sp at tt with both mismatch samples: a use up to the
hold, a 200 ns reset pulse with PWRUP held high, then the discharge and a second power-up, with the
second state compared cell by cell with the first (at most 2 bits may differ). We ran it once, at low
priority beside a whole sign-off run: both samples ran past the 12-minute limit, so DR5 has no
transistor result yet. The same mismatch samples stop in ngspice at the first rail ramp of the response
and sequence decks (doc/failures.md), so the run is not expected to reach the reset until that is
mended.
