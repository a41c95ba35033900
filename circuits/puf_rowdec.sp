.subckt puf_rowdec ROW0 ROW1 ROW2 ROW3 WLE DIS PARK WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ADDRESS COMPLEMENTS
xrow0n row0_n ROW0 VDD VSS sg13g2_inv_1
xrow1n row1_n ROW1 VDD VSS sg13g2_inv_1
xrow2n row2_n ROW2 VDD VSS sg13g2_inv_1
xrow3n row3_n ROW3 VDD VSS sg13g2_inv_1

* PREDECODE WITH OVERRIDE
* Each output is low for its own address or while DIS is high, so DIS selects every row. The
* word lines still rise only with WLE, which the timer raises in the discharge after precharge is
* off and the write drivers are on. Enabled by DIS directly, the word lines opened the cells to
* the precharged bit lines, charged their nodes and lifted the unpowered VDDA by about 100 mV.
xlow0 low_n0 row0_n row1_n DIS VDD VSS sg13g2_a21oi_1
xlow1 low_n1 ROW0 row1_n DIS VDD VSS sg13g2_a21oi_1
xlow2 low_n2 row0_n ROW1 DIS VDD VSS sg13g2_a21oi_1
xlow3 low_n3 ROW0 ROW1 DIS VDD VSS sg13g2_a21oi_1
xhigh0 high_n0 row2_n row3_n DIS VDD VSS sg13g2_a21oi_1
xhigh1 high_n1 ROW2 row3_n DIS VDD VSS sg13g2_a21oi_1
xhigh2 high_n2 row2_n ROW3 DIS VDD VSS sg13g2_a21oi_1
xhigh3 high_n3 ROW2 ROW3 DIS VDD VSS sg13g2_a21oi_1
xenable enable_n WLE VDD VSS sg13g2_inv_2  ; fans out to 16 row gates

* WORD-LINE RAIL
* The drivers sit on a rail of their own, in an n-well row of their own. PARK opens the rail for the
* last cycles of a discharge, and the diode lets it down to about one NMOS threshold, so the word lines
* settle there with the access devices barely on and the storage nodes still tied to the held bit
* lines. When DIS then deselects the rows they step to VSS from below the access threshold, which
* leaves the nodes a common kick of a few tens of mV and no split that would decide a cell.
xrail vwl PARK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2  ; adds 9 to 24 ps to a word line's rise
xpark bleed PARK VSS VSS sg13_lv_nmos w=1u l=0.13u
xdiode vwl vwl bleed VSS sg13_lv_nmos w=1u l=0.5u  ; tracks the access devices' threshold over corner and temperature

* ROW GATES AND WORD-LINE DRIVERS
* A NOR3 is both the row gate and the driver. Its series pull-up leaks far less at ff_hot
* than an inverter holding the word line low, and 35 fF needs no further stage.
xrow0 WL0 low_n0 high_n0 enable_n vwl VSS sg13g2_nor3_1
xrow1 WL1 low_n1 high_n0 enable_n vwl VSS sg13g2_nor3_1
xrow2 WL2 low_n2 high_n0 enable_n vwl VSS sg13g2_nor3_1
xrow3 WL3 low_n3 high_n0 enable_n vwl VSS sg13g2_nor3_1
xrow4 WL4 low_n0 high_n1 enable_n vwl VSS sg13g2_nor3_1
xrow5 WL5 low_n1 high_n1 enable_n vwl VSS sg13g2_nor3_1
xrow6 WL6 low_n2 high_n1 enable_n vwl VSS sg13g2_nor3_1
xrow7 WL7 low_n3 high_n1 enable_n vwl VSS sg13g2_nor3_1
xrow8 WL8 low_n0 high_n2 enable_n vwl VSS sg13g2_nor3_1
xrow9 WL9 low_n1 high_n2 enable_n vwl VSS sg13g2_nor3_1
xrow10 WL10 low_n2 high_n2 enable_n vwl VSS sg13g2_nor3_1
xrow11 WL11 low_n3 high_n2 enable_n vwl VSS sg13g2_nor3_1
xrow12 WL12 low_n0 high_n3 enable_n vwl VSS sg13g2_nor3_1
xrow13 WL13 low_n1 high_n3 enable_n vwl VSS sg13g2_nor3_1
xrow14 WL14 low_n2 high_n3 enable_n vwl VSS sg13g2_nor3_1
xrow15 WL15 low_n3 high_n3 enable_n vwl VSS sg13g2_nor3_1

.ends
