# Humvert

Humvert is a 256-bit SRAM PUF macro on IHP SG13G2 with anti-aging inverse write-back. Sixteen rows of
sixteen symmetric 6T cells power up from a switched array rail, and the state that mismatch gives them
is the response. After every power-up the controller writes the bitwise inverse of that state back into
the same cells and verifies it, so that while the macro stays powered NBTI ages the PMOS that lost at
power-up, and the threshold gap that decides power-up widens with time instead of closing. The response
leaves the macro only through its serial port. The macro is the key-store root of a crystal-free
IEEE 802.15.4 SoC; helper data and error correction sit above it.

Storing the inverse of the power-up value to counter NBTI follows "Countering the Effects of Silicon
Aging on SRAM PUFs" (R. Maes, V. van der Leest), Section II. The macro inverts the state of each
power-up itself, with no error correction, which that paper's Section III lists as partial-correction
anti-aging with none of the errors corrected.

Everything right of the controller is transistors on sg13_lv devices and sg13g2_stdcell cells. The
controller is synthesisable SystemVerilog and runs beside ngspice through d_cosim with Icarus.

```
 VDD ─┬──────────────────────────────────────────────────────────────────┐
      │  ┌────────────┐  VDDA (switched array rail)                       │
      ├──│ puf_header │─────────────────────────────┐                    │
      │  └─────▲──────┘                             ▼                    │
      │        │ HDR_ON                     ┌──────────────────────┐     │
 CLK ─┤  ┌─────┴─────┐ ROW[3:0]  ┌────────────┐ WL[15:0]│ puf_core             │
 RST_N┤  │ puf_ctrl  │──latch───▶│ puf_rowdec │────────▶│  16x16 puf_bitcell   │
 PWRUP┤  │ (RTL)     │ ACLK RD WR└─────▲──────┘         │  puf_precharge x16   │
 TM ──┤  │           │ DIS   ┌─────────┴──┐ PCH_N WEN   │  puf_wdrv x16        │
 SCAN_IN │           │──────▶│ puf_timer  │────────────▶│  puf_sa x16          │
      │  │           │       └────────────┘ SAE DT DC   │                      │
      │  │           │ D[15:0] ──latch──────────────────▶│                      │
      │  │           │◀──────────────────────────────────│ Q[15:0]              │
      │  └───────────┘                                   └──────────────────────┘
      │    SCAN_OUT SCAN_VALID DONE FAIL
```

## Results

Every figure comes from the schematic with estimated wire loads (no layout is extracted and no model is
built yet), from the whole sign-off run that CI makes with `make test` (`signoff run
signoff/humvert.toml`, two mismatch samples at every corner of a row), as run on a clean clone on
2026-12-23, unless the table says otherwise. "Stops" means that ngspice ended the run with "timestep
too small" while the 256 cells resolved on a rail ramp (doc/failures.md), so the run gave no value.

| row | limit | value | where | source | status |
|---|---|---|---|---|---|
| powerup_hw, Hamming weight of the power-up state | 0.40 to 0.60 | 0.457 to 0.559 | all five corners, both samples | schematic, sign-off run | met on the schematic; owes the extracted core |
| drift_cold, cells that differ between -40 and 25 C | at most 8% | 10.5 and 7.8% (ff_hot), 12.9% (fs_hot), 2.3% (ss_cold), 3.9 and 3.5% (sf_cold) | both tt runs, ss_cold sample 1 and fs_hot sample 2 stop in one ramp | schematic, sign-off run | not met, open |
| drift_hot, between 110 and 25 C | at most 8% | 25.8 and 21.9% (ff_hot), 20.3% (fs_hot), 13.7% (ss_cold), 6.6 and 7.4% (sf_cold) | as above | schematic, sign-off run | not met, open |
| drift_any, anywhere from -40 to 110 C | at most 8% | 10.2 to 33.2% | as above | schematic, sign-off run | not met, open |
| drift_any_stretch (stretch) | at most 4% | 10.2 to 33.2% | as above | schematic, sign-off run | stretch, unmet |
| noise_unstable (stretch, estimate from .noise) | at most 5% | 11.2 to 15.1% | all five corners | .noise estimate, sign-off run | stretch, unmet |
| function_typical, serial response errors | 0 | 0 and 0, FAIL low | tt, both samples, 82 CPU-minutes each | schematic, the response deck run by hand without the 12-minute limit (doc/runs.md); both sign-off runs stop at the limit | not met within the run limit, open |
| function_corners, readback_errors, discharge_nodes, second_powerup | 0, 0, 50 mV, 2 bits | no value | every sequence run stops at its first ramp | | open |
| sequence_energy | at most 350 pJ | no value | tt, both samples stop | | open |
| read_access | at most 4 ns | 3.059 and 3.069 ns | ss_cold, both samples | schematic, sign-off run (the read deck from .ic states, header, timer, decoder and core) | met on the schematic; owes the extracted core |
| standby_current | at most 1 uA | 4.13 and 4.16 uA | ff_hot | schematic, sign-off run | not met, open |
| model_agreement and the six aging rows | | not built | | | open |
| logic_bench, logic_reset, the five flow rows | | not built as sign-off benches | | | open |

Outside the sign-off rows, on every `make test`: the controller testbench passes 16 of 16 cases, the
controller synthesises with its one clock-gate latch, the co-simulation harness gives the controller's
cycle counts (6 of 6), and the measurement code of the benches passes 17 of 17 cases. Block figures per
corner are in doc/datasheet.md and doc/runs.md. The drawn array (layout/puf_core.py) passes DRC and LVS
in a scratch configuration of kind analog; the column periphery is not drawn yet.

## Sign-off

The project is judged by `signoff`, a sign-off command that the project needs and does not contain: it
runs the benches of signoff/humvert.toml over the corners and mismatch samples of the locked limits file
and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed off.
The verdict of the last whole run was SIGNOFF OPEN: every item that fails stands in signoff/pending
with its reason, which CI prints. Two rows of 26 are met, on the schematic. The project's own open items (layout, model, flow, planted faults) are listed there
under keys without a colon.

## Use

Two commands do all the set-up and work on a fresh machine of this kind, from the project's root:

| command | what it does |
|---|---|
| `make typical` | builds the controller and the generated netlists, then runs the macro with its controller on transistors at tt for both mismatch samples and prints the serial response's errors, the Hamming weight and VDDA at the first word-line rise; under the sign-off limit of 12 minutes a run both runs stop, and `make typical-long` runs the decks that signoff wrote again without the limit, about 80 CPU-minutes each (the recorded figures come from the same deck run by hand, doc/runs.md) |
| `make test` | the controller testbench, the tests of the bench measurements, a check that generated files are current, and the whole sign-off run, then the open items |

`bash .ci/run` installs the Debian packages that the project uses (make, tcl, git) and runs
`make test`. Icarus Verilog, ngspice 45, the IHP SG13G2 kit and `signoff` are part of the machine's
image. Every package named here is served.

Other targets: `make reset-hold` (a reset in the hold followed by a power-up, on transistors),
`make test-ctrl`, `make test-measure`, `make generated`.

## Files

| folder | contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; puf_core, puf_core_wires and puf_macro are generated by tools/gen_netlists.tcl |
| rtl/ | the controller, puf_ctrl.sv |
| benches/ | the sign-off decks, written by hand, with the pin sources and controller harness of the co-simulated decks in macro_harness.inc; block benches under benches/blocks/ |
| signoff/ | the configuration, the exact copies of the locked limits files, and the list of open items |
| tests/ | the controller testbench with its stand-in array, the tests of the bench measurements, and their cases |
| doc/ | datasheet, design review, design failures, recorded runs and CPU time |
