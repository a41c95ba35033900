.subckt puf_timer ACLK RD WR DIS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ PCH_N WLE WEN SAE LE DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DT15
+ DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 DC9 DC10 DC11 DC12 DC13 DC14 DC15 VDD VSS

* Outputs that idle low are driven by NOR2 cells with tied inputs, several in parallel where
* the load is large. Their series pull-up leaks about half as much as an inverter of the same
* drive at ff_hot, where the standby budget is set.

* ACCESS WINDOW
* DIS enters here rather than at the outputs, so the discharge gets the same non-overlap as an
* access: precharge turns off before WEN rises and returns after WEN and the word lines fall.
xdischarge_n discharge_n DIS VDD VSS sg13g2_inv_1
xidle idle RD WR VDD VSS sg13g2_nor2_1
xaccess access ACLK idle discharge_n VDD VSS sg13g2_o21ai_1

* NON-OVERLAP
xlag access_late access VDD VSS sg13g2_dlygate4sd3_1
xquiet quiet access access_late VDD VSS sg13g2_nor2_1

* INPUT LATCH ENABLE
* The macro's input latches stay open through the discharge, when RD, WR and D are low anyway, so
* that no latch is left holding, and bistable, when the discharge starts or in the operating point.
xlatch LE quiet DIS VDD VSS sg13g2_or2_1

* PRECHARGE
xpch1 PCH_N quiet quiet VDD VSS sg13g2_nor2_2  ; three in parallel for 16 precharge units and 40 fF
xpch2 PCH_N quiet quiet VDD VSS sg13g2_nor2_2
xpch3 PCH_N quiet quiet VDD VSS sg13g2_nor2_2

* WORD-LINE ENABLE
xwindow window_n access access_late VDD VSS sg13g2_nand2_1
xwle WLE window_n window_n VDD VSS sg13g2_nor2_2

* WRITE ENABLE
* In an access WEN follows WLE. In the discharge it follows PCH_N, so the drivers pull both bit
* lines low before the word lines rise one lag later.
xwrite write_n WR WLE DIS PCH_N VDD VSS sg13g2_a22oi_1
xwen1 WEN write_n write_n VDD VSS sg13g2_nor2_2  ; two in parallel for 32 column selects and 40 fF
xwen2 WEN write_n write_n VDD VSS sg13g2_nor2_2

* SENSE ENABLE
* Five delay cells put SAE about 2.1 ns behind the word line at ss_cold and 1.5 ns at ff_hot.
xread read_n WLE RD VDD VSS sg13g2_nand2_2
xchain1 chain1 read_n VDD VSS sg13g2_dlygate4sd3_1
xchain2 chain2 chain1 VDD VSS sg13g2_dlygate4sd3_1
xchain3 chain3 chain2 VDD VSS sg13g2_dlygate4sd3_1
xchain4 chain4 chain3 VDD VSS sg13g2_dlygate4sd3_1
xchain5 read_late_n chain4 VDD VSS sg13g2_dlygate4sd3_1
xsae1 SAE read_n read_late_n VDD VSS sg13g2_nor2_2  ; four in parallel for 16 sense amplifiers and 40 fF
xsae2 SAE read_n read_late_n VDD VSS sg13g2_nor2_2
xsae3 SAE read_n read_late_n VDD VSS sg13g2_nor2_2
xsae4 SAE read_n read_late_n VDD VSS sg13g2_nor2_2

* DISCHARGE HOLD FOR THE DATA DRIVES
* Both bit lines stay held low until the word lines and WEN are down after DIS falls. Releasing
* DT ahead of the word lines coupled about 130 mV more charge out of qb than out of q, and every
* cell then powered up to 1.
xdis_late dis_late DIS VDD VSS sg13g2_dlygate4sd3_1
xdis_hold_n discharge_hold_n DIS dis_late VDD VSS sg13g2_nor2_2  ; fans out to the 16 DC gates
xdis_hold discharge_hold discharge_hold_n VDD VSS sg13g2_inv_2  ; fans out to the 16 keep gates

* DATA DRIVES
xkeep0 keep0 D0 discharge_hold VDD VSS sg13g2_nor2_1
xdt0 DT0 keep0 keep0 VDD VSS sg13g2_nor2_1
xdc0 DC0 D0 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep1 keep1 D1 discharge_hold VDD VSS sg13g2_nor2_1
xdt1 DT1 keep1 keep1 VDD VSS sg13g2_nor2_1
xdc1 DC1 D1 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep2 keep2 D2 discharge_hold VDD VSS sg13g2_nor2_1
xdt2 DT2 keep2 keep2 VDD VSS sg13g2_nor2_1
xdc2 DC2 D2 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep3 keep3 D3 discharge_hold VDD VSS sg13g2_nor2_1
xdt3 DT3 keep3 keep3 VDD VSS sg13g2_nor2_1
xdc3 DC3 D3 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep4 keep4 D4 discharge_hold VDD VSS sg13g2_nor2_1
xdt4 DT4 keep4 keep4 VDD VSS sg13g2_nor2_1
xdc4 DC4 D4 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep5 keep5 D5 discharge_hold VDD VSS sg13g2_nor2_1
xdt5 DT5 keep5 keep5 VDD VSS sg13g2_nor2_1
xdc5 DC5 D5 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep6 keep6 D6 discharge_hold VDD VSS sg13g2_nor2_1
xdt6 DT6 keep6 keep6 VDD VSS sg13g2_nor2_1
xdc6 DC6 D6 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep7 keep7 D7 discharge_hold VDD VSS sg13g2_nor2_1
xdt7 DT7 keep7 keep7 VDD VSS sg13g2_nor2_1
xdc7 DC7 D7 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep8 keep8 D8 discharge_hold VDD VSS sg13g2_nor2_1
xdt8 DT8 keep8 keep8 VDD VSS sg13g2_nor2_1
xdc8 DC8 D8 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep9 keep9 D9 discharge_hold VDD VSS sg13g2_nor2_1
xdt9 DT9 keep9 keep9 VDD VSS sg13g2_nor2_1
xdc9 DC9 D9 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep10 keep10 D10 discharge_hold VDD VSS sg13g2_nor2_1
xdt10 DT10 keep10 keep10 VDD VSS sg13g2_nor2_1
xdc10 DC10 D10 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep11 keep11 D11 discharge_hold VDD VSS sg13g2_nor2_1
xdt11 DT11 keep11 keep11 VDD VSS sg13g2_nor2_1
xdc11 DC11 D11 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep12 keep12 D12 discharge_hold VDD VSS sg13g2_nor2_1
xdt12 DT12 keep12 keep12 VDD VSS sg13g2_nor2_1
xdc12 DC12 D12 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep13 keep13 D13 discharge_hold VDD VSS sg13g2_nor2_1
xdt13 DT13 keep13 keep13 VDD VSS sg13g2_nor2_1
xdc13 DC13 D13 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep14 keep14 D14 discharge_hold VDD VSS sg13g2_nor2_1
xdt14 DT14 keep14 keep14 VDD VSS sg13g2_nor2_1
xdc14 DC14 D14 discharge_hold_n VDD VSS sg13g2_nand2_1
xkeep15 keep15 D15 discharge_hold VDD VSS sg13g2_nor2_1
xdt15 DT15 keep15 keep15 VDD VSS sg13g2_nor2_1
xdc15 DC15 D15 discharge_hold_n VDD VSS sg13g2_nand2_1

.ends
