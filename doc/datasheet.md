# Humvert datasheet

Humvert is a 256-bit SRAM PUF macro on IHP SG13G2 with anti-aging inverse write-back. This page gives
what a user of the macro needs. Every figure names the run that made it and whether it comes from the
schematic, the model or an extracted layout; today all are from the schematic, with estimated wire
loads, because the core is not drawn yet.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | 50 MHz clock; must run during a use and from every fall of PWRUP until the discharge has ended (DIS_CYCLES + 4 cycles); may stop once DONE is high |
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

After PWRUP rises the controller releases the discharge, turns the header on one cycle later and waits
96 cycles for the rail. It then reads each row, writes its inverse and reads it back (48 access cycles),
and shifts the response out from the inverted copy, 17 cycles a row. DONE rises 416 cycles after the
header turns on. In the hold the header stays on and no transistor sees CLK, so CLK may stop.

When PWRUP falls, or while RST_N is low, the header turns off and its clamp holds the rail at 0 V once
the switch gate is high, while every word line is raised and both bit lines of every column are held
low for 64 cycles, so the cell nodes drain as well as the rail.

With TM high at the rise of PWRUP, write-back is off and each pass reads a row, shifts it out while
SCAN_IN is shifted in, and writes the shifted-in bits back. A tester that loops SCAN_OUT to SCAN_IN
leaves the array as it was.

The controller's access clock ACLK idles high and falls only for the second half of an access cycle.
ROW, RD, WR and D pass through latches in the macro that are open only while the word line and WEN are
down, so a controller edge that arrives early cannot open a second row.

## Electrical figures

DATASHEET_TABLE
