# Humvert datasheet

Humvert is a 256-bit SRAM PUF macro on IHP SG13G2 with anti-aging inverse write-back. This page gives
what a user of the macro needs. Every figure names the run that made it and whether it comes from the
schematic, the model or an extracted layout. The core is drawn, and the macro figures come from its
extraction with the other blocks as schematics; block figures come from the schematics.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | 50 MHz clock; must run during a use and from every fall of PWRUP until the discharge has ended (DIS_CYCLES + WAKE_CYCLES + 4 cycles); may stop once DONE is high |
| RST_N | input | asynchronous reset, active low; the macro is held in the discharge state while it is low, and completes DIS_CYCLES of discharge after its release |
| PWRUP | input | high starts a use and keeps the array powered; low discharges the array and turns it off; must stay low for at least 4 CLK cycles |
| TM | input | test mode, sampled when PWRUP rises |
| SCAN_IN | input | serial data, read in test mode only |
| SCAN_OUT | output | serial response, one bit a cycle, row 0 first, column 0 first |
| SCAN_VALID | output | high in every cycle in which SCAN_OUT carries a bit |
| DONE | output | high after the last bit until PWRUP falls (normal mode); one cycle at the end of every pass (test mode) |
| FAIL | output | set by any verify read that differs, cleared when PWRUP falls |
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 110 C |

## Operation

After PWRUP rises the controller turns the header on while the periphery is still asleep: VDDP is off,
the word lines, WEN and SAE are clamped low, and the footer (HOLD_EN low) ties VSSA to VSS. VDDA rises
from 10 to 90% in 12.5 to 18 ns and the cells resolve with nothing else moving. SLEEP falls 87 cycles
after the header turns on, so VDDP and precharge are up WAKE_CYCLES = 8 cycles before the first access,
96 cycles after the header. The controller then reads each row, writes its inverse and reads it back
(48 access cycles), and shifts the response out from the inverted copy, 17 cycles a row. DONE rises 416
cycles after the header turns on. In the hold the controller raises SLEEP and HOLD_EN with DONE: the
header stays on, VSSA rises behind the footer's long-channel diode (about 0.22 V cold and 0.64 V at
ff_hot), VDDP is switched off with the word lines, WEN and SAE clamped low and precharge clamped on, and
no transistor sees CLK, so CLK may stop.

When PWRUP falls from the hold or during the ramp, SLEEP (and HOLD_EN) fall first and the discharge
starts WAKE_CYCLES later; under RST_N both change at once. In the discharge the header turns off and its clamp holds the rail at 0 V once
the switch gate is high, while every word line is raised and both bit lines of every column are held
low for 64 cycles, so the cell nodes drain as well as the rail.

With TM high at the rise of PWRUP, write-back is off and each pass reads a row, shifts it out while
SCAN_IN is shifted in, and writes the shifted-in bits back. A tester that loops SCAN_OUT to SCAN_IN
leaves the array as it was.

The controller's access clock ACLK idles high and falls only for the second half of an access cycle.
ROW, RD, WR and D pass through latches in the macro that are open only while the word line and WEN are
down, so a controller edge that arrives early cannot open a second row.

## Electrical figures

The runs are listed in doc/runs.md. Block figures come from the block benches on their schematics
(signoff sim, one bench at each corner); the power-up, read, temperature and standby figures come from
the macro benches on the extracted core.

| figure | tt | ss_cold | ff_hot | sf_cold | fs_hot | source |
|---|---|---|---|---|---|---|
| HDR_ON to VDDA at 98% of VDD, ns | 429 | 525 | 399 | 425 | 475 | per_header_ramp |
| rail drop across the header at 100 uA, mV | 14.9 | 15.7 | 14.7 | 13.7 | 16.9 | per_header_ramp |
| VDDA 200 ns after HDR_ON falls, mV | 0.0004 | 0.00004 | 0.055 | 0.00008 | 0.010 | per_header_ramp |
| WLE to word line, ns | 0.39 | 0.59 | 0.28 | 0.43 | 0.37 | per_rowdec |
| word line to SAE, ns | 1.67 | 2.11 | 1.53 | 1.83 | 1.68 | per_timer |
| least precharge non-overlap, ns | 0.148 | 0.130 | 0.163 | 0.130 | 0.166 | per_timer |
| cell flip in a write, ns | 0.21 | 0.34 | 0.16 | 0.32 | 0.16 | col_write |
| sense amplifier resolves 100 mV, ns | 0.43 to 0.48 | 0.63 to 0.72 | 0.37 to 0.41 | 0.50 to 0.58 | 0.42 to 0.46 | col_sa_offset |
| sense amplifier offset, mV | -3.0 mean, 13.2 sigma (30 samples) | | | | | col_sa_offset |
| power-up Hamming weight (two samples) | 0.484, 0.512 | 0.449, 0.504 | 0.488, 0.508 | 0.457, 0.500 | 0.496, 0.508 | powerup, extracted core |
| VDDA dip at the start of the ramp, mV (two samples) | 57, 56 | 93, 93 | none | 70, 70 | 16, 16 | powerup, extracted core |
| read access, word line to sense output, ns (two samples) | | 3.43, 3.37 | | | | read from .ic states, extracted core |
| cells that change from 25 C to -40 C / to 110 C, % | 6.6 / 18.8 (sample 2; sample 1 stops) | both samples stop | 10.9, 9.4 / 19.5, 20.3 | both samples stop | 14.8 / 14.5 (sample 1; sample 2 stops) | tempdrift, extracted core, whole sign-off run |
| standby current, macro holding data, uA | | | 0.844, 0.825 (two samples) | | | standby, extracted core |
| VDDA - VSSA in the hold, V | 1.045 | 0.789 | 1.060 | 0.791 | 1.224 | per_hold_op, schematic |
| VDDP drop in a read, % | | 3.28 | | | | read, extracted core |
| power-up noise-unstable fraction, % (estimate from .noise) | 13.2 | | | | | noise |

The missing temperature figures are runs that stopped in ngspice on the extracted core (doc/failures.md). The energy of a use has no figure yet, and a whole use does not fit the
12-minute limit of a run: see the README's table and the sign-off's open items.

## Layout

![puf_core layout](puf_core.png)

The core is 75.9 by 71.3 um (5,412 um2): the 16 by 16 array of mirrored cells (3.94 by 1.16 um) inside a
ring of dummy cells, and below it the column periphery on the cell pitch. It is DRC clean and matches its
schematic in LVS (`signoff run signoff/puf_core.toml`); doc/layout.md describes it.
