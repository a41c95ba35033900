# Drawn core

puf_core is drawn by layout/puf_core.py and layout/puf_periphery.py under the kit's logic rules, from the kit's layers only (no PCell, no kit cell). Both take their layers, rules and drawing helpers from layout/puf_drawing.py, and puf_core.py calls the periphery with the cell pitch and the bit-line position, so neither script imports the other's caller. `python3 layout/puf_core.py` writes build/layout/puf_core.gds, which is never committed, and layout/puf_core_png.py renders doc/puf_core.png from it.

![puf_core](puf_core.png)

## Array

The bitcell is 5.68 x 1.16 um (6.59 um2). Each half holds its access device and pull-down in one N+ diffusion and its pull-up beside the n-well at the centre. Its right half is its left half turned by 180 degrees about the cell centre, so q and qb see the same devices and wires. Odd rows and odd columns are mirrored, so neighbours share diffusion contacts and the word-line and VSSA stacks on their common edge. A ring of dummy cells, every terminal on one Metal1 plate tied to VSS, surrounds the 16x16 array at 0.7 um.

The 1.50 um pull-down is drawn as two fingers on one gate, which LVS merges:

- 1.17 um between the three storage-node contacts and the VSSA contacts on the row edge.
- 0.33 um below them, beside the 0.30 um access device, where the cell would otherwise be empty. Its gate keeps 0.54 um (endcap, poly space, endcap) from the word-line gate, and a poly jog outside the diffusion joins it to the inverter gate. Its source reaches the VSSA rail through its own stack on the row edge.

Drawn as one 1.50 um device, the pull-down would have made the cell 6.34 um wide (7.35 um2). Of the 5.68 um, each half takes 0.40 um to its diffusion, 1.17 um of diffusion, 0.62 um from N+ to P+ across the well edge and 0.65 um to the centre.

- Word lines run on Metal3 at the middle of each row, VSSA rails on Metal3 at the row edges, joined by a Metal2 bus on the right.
- Bit lines run down each column on Metal2, 0.55 um in from the column edge.
- VDDA reaches the n-well of every column through tap rows above and below the array and Metal2 stripes over each column.
- The substrate ties (VSS) sit in the same tap rows, apart from VSSA. A Metal1 bar on the outer edge of each side column of the ring joins its plates to the tap rows, because they stop at the 0.7 um gap to the corner cells.

Every storage node carries a label `xr{row}c{column}.q` or `.qb` in the top cell. In the extracted netlist it becomes the net `xr3c4_q`, which benches/core_powerup.sp probes.

## Edge guards

The ring stands 0.7 um off the array, so the wires at the array's edges miss the neighbours that every inner wire has. Two guards on VSS stand in for them:

- Beside columns 0 and 15, a copy of the neighbouring column's bit line: its Metal2 line and contact pads in the array, on the ring's plate, and its Metal1, Metal2 and Metal3 in the periphery (the cell puf_column_guard).
- Above and below the array, the storage-node wire of the neighbouring row, run into the ring's plate.

Extracted wiring capacitance to all other nets, from the sign-off run below:

| net | fF | fF before the guards and the new cell |
|---|---|---|
| bl0, blb0 | 9.937, 9.904 | 10.3, 11.2 |
| bl1, blb1 | 9.944, 9.904 | |
| bl7, blb7 | 9.944, 9.904 | 11.2, 11.2 |
| bl8, blb8 | 9.944, 9.904 | |
| bl14, blb14 | 9.944, 9.904 | |
| bl15, blb15 | 9.945, 9.904 | |
| xr8c8_q, xr8c8_qb | 0.924, 0.924 | 0.61, 0.61 |
| xr0c0_q, xr0c0_qb (corner cell) | 0.918, 0.926 | 0.58, 0.61 |
| wl0, wl8 | 36.0, 36.4 | 28.3, 28.7 |

Every BL now carries 0.040 fF (0.4%) more than its BLB, in the inner and the outer columns alike. With mirrored rows the array has 17 row edges, nine with BL contacts and eight with BLB contacts, so BL has one pad more, at the array's top and bottom. Without the guards the outer BL had 0.83 fF less than its BLB. In the top and bottom rows q carries 6 aF less than qb (26 aF without the guard), in columns 0 and 15 2 aF less, and elsewhere the two agree within 1 aF.

## Column periphery

Each column has its precharge, equalizer, write driver and sense amplifier under it, 43.4 um tall on the 5.68 um pitch. The column is its left half and the mirror of that half about the column centre, so BL and BLB see the same devices and wires. Only the equalizer and the tail device straddle the centre, and they are symmetric too. Odd columns are mirrored like the array's.

Devices are drawn one strip a band, with horizontal gates, from the array down:

| band | well | devices | fingers |
|---|---|---|---|
| precharge | VDDP | xpbl, then the upright xpeq on the centre | 1 |
| write driver | p-substrate | xdl and xsl in series | 1 |
| input pair | p-substrate | xinl and xnl, xtail on the centre | 2 of 1.00 um, 1 |
| latch PMOS | VDDP | xrdl, xpl, xrol | 1 |
| output inverters | p-substrate, then VDDP | xsl0n, xsl1n, then xsl0p, xsl1p | 1 |
| NAND latch | p-substrate, then VDDP | xqn1, xqn0, then xqp0, xqp1 | 1 |

A half column has four Metal2 tracks: the two outer ones take gates from their poly pads and the two inner ones take the source and drain bars. The centre track carries the shared tail. Nets that change track, and the cross-coupled outl/outr and Q/QB, go over on short Metal3 pieces.

## Nets and pins

| net | layer and place |
|---|---|
| WL0..WL15 | Metal3, left end of each word line |
| VDDA | Metal2, bar above the array |
| VSSA | Metal2, bus right of the array |
| VSS | Metal2, bus left of the array and periphery, with every p-substrate tap row |
| VDDP | Metal2, bus at the far left, with every n-well tap row of the periphery |
| PCH_N, WEN, SAE | Metal3 rails across all columns, labelled at the left end |
| DC0..DC15, DT0..DT15, Q0..Q15 | Metal4, at the bottom edge under each column |

The n-well of the precharge band lies 2.2 um from the array's, because the two wells are on different nets.

## Sign-off

`signoff run signoff/puf_core.toml -j 2` in this tree gave SIGNOFF PASS in 7.4 minutes of wall time.

| check | result |
|---|---|
| DRC, kit deck | no violation |
| LVS against circuits/puf_core.sp | 2080 devices and 71 ports match |
| extraction (Magic, capacitance only) | 1978 fF of wiring |
| area | 7355 um2 (107.24 x 68.58 um) |
| fault sa_input_gate_track | caught by LVS (gate of the first input finger on the outr track) |

The row core_powerup_hw (0.40 to 0.60) ran on the extracted core by benches/core_powerup.sp, seeds 1 and 2. The minutes are wall time of one single-threaded run, two runs side by side.

| corner | sample | hw | mean split at 200 ns (mV) | minutes |
|---|---|---|---|---|
| tt | 1 | 0.492 | 7.40 | 1.9 |
| tt | 2 | 0.543 | 7.68 | 1.7 |
| ss_cold | 1 | 0.484 | 7.22 | 4.9 |
| ss_cold | 2 | 0.555 | 7.60 | 4.5 |
| ff_hot | 1 | 0.477 | 293.12 | 0.4 |
| ff_hot | 2 | 0.512 | 292.88 | 0.5 |

At ff_hot the cells have resolved by 200 ns, so the split there is close to VDDA. ss_cold runs over the 2-minute target of a run, because the bench runs at trtol=1.

## Open items

- The periphery is 3,940 um2 against the 700 um2 planned, because each band holds one strip a half column. The 5.68 um pitch leaves about 1 um free beside each half's strips, which a second strip in the busier bands could use.
- The bitcell area is 6.59 um2 against the 3.5 um2 planned for the old 0.30 um pull-down.
- The extra BL pad at the array's top and bottom (0.040 fF a column) remains.
- The core_powerup probes use the extracted names (xr3c4_q), so the bench does not run with `--schematic`.
