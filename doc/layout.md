# Drawn core

puf_core is drawn by layout/puf_core.py and layout/puf_periphery.py under the kit's logic rules, from the kit's layers only (no PCell, no kit cell). `python3 layout/puf_core.py` writes build/layout/puf_core.gds, which is never committed, and layout/puf_core_png.py renders doc/puf_core.png from it.

![puf_core](puf_core.png)

## Array

The bitcell is 3.94 x 1.16 um (4.57 um2). Its right half is its left half turned by 180 degrees about the cell centre, so q and qb see the same devices and wires. Odd rows and odd columns are mirrored, so neighbours share diffusion contacts and the word-line and VSSA stacks on their common edge. A ring of dummy cells, every terminal on one Metal1 plate tied to VSS, surrounds the 16x16 array at 0.7 um.

- Word lines run on Metal3 at the middle of each row, VSSA rails on Metal3 at the row edges, joined by a Metal2 bus on the right.
- Bit lines run down each column on Metal2, 0.55 um in from the column edge.
- VDDA reaches the n-well of every column through tap rows above and below the array and Metal2 stripes over each column.
- The substrate ties (VSS) sit in the same tap rows, apart from VSSA.

Every storage node carries a label `xr{row}c{column}.q` or `.qb` in the top cell. In the extracted netlist it becomes the net `xr3c4_q`, which benches/core_powerup.sp probes.

## Column periphery

Each column has its precharge, equalizer, write driver and sense amplifier under it, 46 um tall on the 3.94 um pitch. The column is its left half and the mirror of that half about the column centre, so BL and BLB see the same devices and wires. Only the equalizer and the tail device straddle the centre, and they are symmetric too. Odd columns are mirrored like the array's.

Devices are drawn one strip a band, with horizontal gates, from the array down:

| band | well | devices | fingers |
|---|---|---|---|
| precharge | VDDP | xpbl, then the upright xpeq on the centre | 1 |
| write driver | p-substrate | xdl and xsl in series | 1 |
| input pair | p-substrate | xinl and xnl, xtail on the centre | 3 of 0.67 um, 1 |
| latch PMOS | VDDP | xrdl, xpl, xrol | 2 of 0.75 um for xpl |
| output inverters | p-substrate, then VDDP | xsl0n, xsl1n, then xsl0p, xsl1p | 1 |
| NAND latch | p-substrate, then VDDP | xqn1, xqn0, then xqp0, xqp1 | 1 |

xinl and xnl are drawn as three fingers of 0.67 um (2.01 um against 2 um, within the 1% that LVS allows). A half column has four Metal2 tracks: the two outer ones take gates from their poly pads and the two inner ones take the source and drain bars. The centre track carries the shared tail. Nets that change track, and the cross-coupled outl/outr and Q/QB, go over on short Metal3 pieces.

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

`signoff run signoff/puf_core.toml` in this tree passes lock, DRC and extraction and fails LVS, because circuits/puf_core.sp still instantiates the wire loads of puf_core_wires, whose capacitors LVS refuses as ideal elements. The planted fault then fails too, since LVS does not pass without it. The figures below come from `signoff run` in a copy of this tree where only the xwires line was removed from circuits/puf_core.sp.

| check | result |
|---|---|
| DRC, kit deck | no violation |
| LVS against circuits/puf_core.sp | 2080 devices and 71 ports match |
| extraction (Magic, capacitance only) | 1818 fF of wiring |
| area | 5412 um2 (75.92 x 71.28 um) |
| fault sa_input_gate_track | caught by LVS (BL shorted to outr in every column) |

The row core_powerup_hw (0.40 to 0.60) was run on the extracted core by benches/core_powerup.sp, seeds 1 and 2. The sign-off run judges the sampled row at tt only. ss_cold and ff_hot were run with `signoff sim signoff/puf_core.toml core_powerup --corner ss_cold,ff_hot --samples 2`. The minutes are wall time of one single-threaded run, two runs side by side.

| corner | sample | hw | mean split at 200 ns (mV) | minutes |
|---|---|---|---|---|
| tt | 1 | 0.488 | 14.92 | 2.0 |
| tt | 2 | 0.508 | 14.97 | 2.0 |
| ss_cold | 1 | 0.492 | 21.73 | 5.6 |
| ss_cold | 2 | 0.488 | 21.42 | 5.5 |
| ff_hot | 1 | 0.496 | 295.82 | 0.5 |
| ff_hot | 2 | 0.500 | 295.80 | 0.4 |

At ff_hot the cells have resolved by 200 ns, so the split there is close to VDDA and differs between the samples by only 0.02 mV. At trtol=3 one ss_cold sample or the other stopped with "timestep too small" on vdda near 600 ns, under trap and gear integration and behind 2, 20 or 200 ohm, so the bench runs at trtol=1. That puts ss_cold over the 2-minute target of a run.

Extracted wiring capacitance to all other nets, summed from the same netlist:

| net | fF |
|---|---|
| bl0, blb0 (edge column) | 10.3, 11.2 |
| bl7, blb7 | 11.2, 11.2 |
| xr8c8_q, xr8c8_qb | 0.61, 0.61 |
| xr0c0_q, xr0c0_qb (corner cell) | 0.58, 0.61 |
| wl0, wl8 | 28.3, 28.7 |

The column next to the ring sees about 0.8 fF less on its outer bit line than on its inner one.

## Open items

- The periphery is 2,900 um2 against the 700 um2 planned, because each band holds one strip a half column. Two devices side by side in each half would need more tracks than the pitch gives.
- The bitcell area is 4.57 um2 against the 3.5 um2 planned.
- circuits/puf_core.sp still instantiates puf_core_wires, whose ideal capacitors LVS refuses. The two wiring capacitors of puf_bitcell were removed for the same reason, so schematic runs of the cell now lack their 0.2 fF a node. The extraction finds 0.61 fF.
- The core_powerup probes use the extracted names (xr3c4_q), so the bench does not run with `--schematic`.
