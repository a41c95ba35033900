* Rows 0 and 1 hold 0x5555 and 0xAAAA, and a 1 reads as a high sense output. The deck reads row 0 with
* ACLK low from 10 to 20 ns and row 1 from 30 to 40 ns, and the word line crosses half the rail 0.25 ns
* after ACLK does. Each sense output crosses half the rail its access time later (aN in the row 0 read,
* bN in the row 1 read); the case sets aN and bN.
.param t_read0=10.25e-9 t_read1=30.25e-9

* CORE
.subckt puf_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N WEN SAE
+ DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DT15 DC0 DC1 DC2 DC3 DC4 DC5 DC6
+ DC7 DC8 DC9 DC10 DC11 DC12 DC13 DC14 DC15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VDDA VSSA VDD VSS

* Inputs only need a DC path.
rt_wl0 WL0 VSS 1g
rt_wl1 WL1 VSS 1g
rt_wl2 WL2 VSS 1g
rt_wl3 WL3 VSS 1g
rt_wl4 WL4 VSS 1g
rt_wl5 WL5 VSS 1g
rt_wl6 WL6 VSS 1g
rt_wl7 WL7 VSS 1g
rt_wl8 WL8 VSS 1g
rt_wl9 WL9 VSS 1g
rt_wl10 WL10 VSS 1g
rt_wl11 WL11 VSS 1g
rt_wl12 WL12 VSS 1g
rt_wl13 WL13 VSS 1g
rt_wl14 WL14 VSS 1g
rt_wl15 WL15 VSS 1g
rt_pch_n PCH_N VSS 1g
rt_wen WEN VSS 1g
rt_sae SAE VSS 1g
rt_dt0 DT0 VSS 1g
rt_dt1 DT1 VSS 1g
rt_dt2 DT2 VSS 1g
rt_dt3 DT3 VSS 1g
rt_dt4 DT4 VSS 1g
rt_dt5 DT5 VSS 1g
rt_dt6 DT6 VSS 1g
rt_dt7 DT7 VSS 1g
rt_dt8 DT8 VSS 1g
rt_dt9 DT9 VSS 1g
rt_dt10 DT10 VSS 1g
rt_dt11 DT11 VSS 1g
rt_dt12 DT12 VSS 1g
rt_dt13 DT13 VSS 1g
rt_dt14 DT14 VSS 1g
rt_dt15 DT15 VSS 1g
rt_dc0 DC0 VSS 1g
rt_dc1 DC1 VSS 1g
rt_dc2 DC2 VSS 1g
rt_dc3 DC3 VSS 1g
rt_dc4 DC4 VSS 1g
rt_dc5 DC5 VSS 1g
rt_dc6 DC6 VSS 1g
rt_dc7 DC7 VSS 1g
rt_dc8 DC8 VSS 1g
rt_dc9 DC9 VSS 1g
rt_dc10 DC10 VSS 1g
rt_dc11 DC11 VSS 1g
rt_dc12 DC12 VSS 1g
rt_dc13 DC13 VSS 1g
rt_dc14 DC14 VSS 1g
rt_dc15 DC15 VSS 1g
rt_vdda VDDA VSS 1g
rt_vdd VDD VSS 1g

* Every column shows a 120 mV split at each sense enable.
vbl0 bl0 VSS 1.2
vblb0 blb0 VSS 1.08
vbl1 bl1 VSS 1.2
vblb1 blb1 VSS 1.08
vbl2 bl2 VSS 1.2
vblb2 blb2 VSS 1.08
vbl3 bl3 VSS 1.2
vblb3 blb3 VSS 1.08
vbl4 bl4 VSS 1.2
vblb4 blb4 VSS 1.08
vbl5 bl5 VSS 1.2
vblb5 blb5 VSS 1.08
vbl6 bl6 VSS 1.2
vblb6 blb6 VSS 1.08
vbl7 bl7 VSS 1.2
vblb7 blb7 VSS 1.08
vbl8 bl8 VSS 1.2
vblb8 blb8 VSS 1.08
vbl9 bl9 VSS 1.2
vblb9 blb9 VSS 1.08
vbl10 bl10 VSS 1.2
vblb10 blb10 VSS 1.08
vbl11 bl11 VSS 1.2
vblb11 blb11 VSS 1.08
vbl12 bl12 VSS 1.2
vblb12 blb12 VSS 1.08
vbl13 bl13 VSS 1.2
vblb13 blb13 VSS 1.08
vbl14 bl14 VSS 1.2
vblb14 blb14 VSS 1.08
vbl15 bl15 VSS 1.2
vblb15 blb15 VSS 1.08

* ngspice rejects an .ic line that names a missing node, so q of every cell and the latch node qb of
* every column exist here for the deck's .ic lines.
xr0c0 VSS standin_cell
xr0c1 VSS standin_cell
xr0c2 VSS standin_cell
xr0c3 VSS standin_cell
xr0c4 VSS standin_cell
xr0c5 VSS standin_cell
xr0c6 VSS standin_cell
xr0c7 VSS standin_cell
xr0c8 VSS standin_cell
xr0c9 VSS standin_cell
xr0c10 VSS standin_cell
xr0c11 VSS standin_cell
xr0c12 VSS standin_cell
xr0c13 VSS standin_cell
xr0c14 VSS standin_cell
xr0c15 VSS standin_cell
xr1c0 VSS standin_cell
xr1c1 VSS standin_cell
xr1c2 VSS standin_cell
xr1c3 VSS standin_cell
xr1c4 VSS standin_cell
xr1c5 VSS standin_cell
xr1c6 VSS standin_cell
xr1c7 VSS standin_cell
xr1c8 VSS standin_cell
xr1c9 VSS standin_cell
xr1c10 VSS standin_cell
xr1c11 VSS standin_cell
xr1c12 VSS standin_cell
xr1c13 VSS standin_cell
xr1c14 VSS standin_cell
xr1c15 VSS standin_cell
xr2c0 VSS standin_cell
xr2c1 VSS standin_cell
xr2c2 VSS standin_cell
xr2c3 VSS standin_cell
xr2c4 VSS standin_cell
xr2c5 VSS standin_cell
xr2c6 VSS standin_cell
xr2c7 VSS standin_cell
xr2c8 VSS standin_cell
xr2c9 VSS standin_cell
xr2c10 VSS standin_cell
xr2c11 VSS standin_cell
xr2c12 VSS standin_cell
xr2c13 VSS standin_cell
xr2c14 VSS standin_cell
xr2c15 VSS standin_cell
xr3c0 VSS standin_cell
xr3c1 VSS standin_cell
xr3c2 VSS standin_cell
xr3c3 VSS standin_cell
xr3c4 VSS standin_cell
xr3c5 VSS standin_cell
xr3c6 VSS standin_cell
xr3c7 VSS standin_cell
xr3c8 VSS standin_cell
xr3c9 VSS standin_cell
xr3c10 VSS standin_cell
xr3c11 VSS standin_cell
xr3c12 VSS standin_cell
xr3c13 VSS standin_cell
xr3c14 VSS standin_cell
xr3c15 VSS standin_cell
xr4c0 VSS standin_cell
xr4c1 VSS standin_cell
xr4c2 VSS standin_cell
xr4c3 VSS standin_cell
xr4c4 VSS standin_cell
xr4c5 VSS standin_cell
xr4c6 VSS standin_cell
xr4c7 VSS standin_cell
xr4c8 VSS standin_cell
xr4c9 VSS standin_cell
xr4c10 VSS standin_cell
xr4c11 VSS standin_cell
xr4c12 VSS standin_cell
xr4c13 VSS standin_cell
xr4c14 VSS standin_cell
xr4c15 VSS standin_cell
xr5c0 VSS standin_cell
xr5c1 VSS standin_cell
xr5c2 VSS standin_cell
xr5c3 VSS standin_cell
xr5c4 VSS standin_cell
xr5c5 VSS standin_cell
xr5c6 VSS standin_cell
xr5c7 VSS standin_cell
xr5c8 VSS standin_cell
xr5c9 VSS standin_cell
xr5c10 VSS standin_cell
xr5c11 VSS standin_cell
xr5c12 VSS standin_cell
xr5c13 VSS standin_cell
xr5c14 VSS standin_cell
xr5c15 VSS standin_cell
xr6c0 VSS standin_cell
xr6c1 VSS standin_cell
xr6c2 VSS standin_cell
xr6c3 VSS standin_cell
xr6c4 VSS standin_cell
xr6c5 VSS standin_cell
xr6c6 VSS standin_cell
xr6c7 VSS standin_cell
xr6c8 VSS standin_cell
xr6c9 VSS standin_cell
xr6c10 VSS standin_cell
xr6c11 VSS standin_cell
xr6c12 VSS standin_cell
xr6c13 VSS standin_cell
xr6c14 VSS standin_cell
xr6c15 VSS standin_cell
xr7c0 VSS standin_cell
xr7c1 VSS standin_cell
xr7c2 VSS standin_cell
xr7c3 VSS standin_cell
xr7c4 VSS standin_cell
xr7c5 VSS standin_cell
xr7c6 VSS standin_cell
xr7c7 VSS standin_cell
xr7c8 VSS standin_cell
xr7c9 VSS standin_cell
xr7c10 VSS standin_cell
xr7c11 VSS standin_cell
xr7c12 VSS standin_cell
xr7c13 VSS standin_cell
xr7c14 VSS standin_cell
xr7c15 VSS standin_cell
xr8c0 VSS standin_cell
xr8c1 VSS standin_cell
xr8c2 VSS standin_cell
xr8c3 VSS standin_cell
xr8c4 VSS standin_cell
xr8c5 VSS standin_cell
xr8c6 VSS standin_cell
xr8c7 VSS standin_cell
xr8c8 VSS standin_cell
xr8c9 VSS standin_cell
xr8c10 VSS standin_cell
xr8c11 VSS standin_cell
xr8c12 VSS standin_cell
xr8c13 VSS standin_cell
xr8c14 VSS standin_cell
xr8c15 VSS standin_cell
xr9c0 VSS standin_cell
xr9c1 VSS standin_cell
xr9c2 VSS standin_cell
xr9c3 VSS standin_cell
xr9c4 VSS standin_cell
xr9c5 VSS standin_cell
xr9c6 VSS standin_cell
xr9c7 VSS standin_cell
xr9c8 VSS standin_cell
xr9c9 VSS standin_cell
xr9c10 VSS standin_cell
xr9c11 VSS standin_cell
xr9c12 VSS standin_cell
xr9c13 VSS standin_cell
xr9c14 VSS standin_cell
xr9c15 VSS standin_cell
xr10c0 VSS standin_cell
xr10c1 VSS standin_cell
xr10c2 VSS standin_cell
xr10c3 VSS standin_cell
xr10c4 VSS standin_cell
xr10c5 VSS standin_cell
xr10c6 VSS standin_cell
xr10c7 VSS standin_cell
xr10c8 VSS standin_cell
xr10c9 VSS standin_cell
xr10c10 VSS standin_cell
xr10c11 VSS standin_cell
xr10c12 VSS standin_cell
xr10c13 VSS standin_cell
xr10c14 VSS standin_cell
xr10c15 VSS standin_cell
xr11c0 VSS standin_cell
xr11c1 VSS standin_cell
xr11c2 VSS standin_cell
xr11c3 VSS standin_cell
xr11c4 VSS standin_cell
xr11c5 VSS standin_cell
xr11c6 VSS standin_cell
xr11c7 VSS standin_cell
xr11c8 VSS standin_cell
xr11c9 VSS standin_cell
xr11c10 VSS standin_cell
xr11c11 VSS standin_cell
xr11c12 VSS standin_cell
xr11c13 VSS standin_cell
xr11c14 VSS standin_cell
xr11c15 VSS standin_cell
xr12c0 VSS standin_cell
xr12c1 VSS standin_cell
xr12c2 VSS standin_cell
xr12c3 VSS standin_cell
xr12c4 VSS standin_cell
xr12c5 VSS standin_cell
xr12c6 VSS standin_cell
xr12c7 VSS standin_cell
xr12c8 VSS standin_cell
xr12c9 VSS standin_cell
xr12c10 VSS standin_cell
xr12c11 VSS standin_cell
xr12c12 VSS standin_cell
xr12c13 VSS standin_cell
xr12c14 VSS standin_cell
xr12c15 VSS standin_cell
xr13c0 VSS standin_cell
xr13c1 VSS standin_cell
xr13c2 VSS standin_cell
xr13c3 VSS standin_cell
xr13c4 VSS standin_cell
xr13c5 VSS standin_cell
xr13c6 VSS standin_cell
xr13c7 VSS standin_cell
xr13c8 VSS standin_cell
xr13c9 VSS standin_cell
xr13c10 VSS standin_cell
xr13c11 VSS standin_cell
xr13c12 VSS standin_cell
xr13c13 VSS standin_cell
xr13c14 VSS standin_cell
xr13c15 VSS standin_cell
xr14c0 VSS standin_cell
xr14c1 VSS standin_cell
xr14c2 VSS standin_cell
xr14c3 VSS standin_cell
xr14c4 VSS standin_cell
xr14c5 VSS standin_cell
xr14c6 VSS standin_cell
xr14c7 VSS standin_cell
xr14c8 VSS standin_cell
xr14c9 VSS standin_cell
xr14c10 VSS standin_cell
xr14c11 VSS standin_cell
xr14c12 VSS standin_cell
xr14c13 VSS standin_cell
xr14c14 VSS standin_cell
xr14c15 VSS standin_cell
xr15c0 VSS standin_cell
xr15c1 VSS standin_cell
xr15c2 VSS standin_cell
xr15c3 VSS standin_cell
xr15c4 VSS standin_cell
xr15c5 VSS standin_cell
xr15c6 VSS standin_cell
xr15c7 VSS standin_cell
xr15c8 VSS standin_cell
xr15c9 VSS standin_cell
xr15c10 VSS standin_cell
xr15c11 VSS standin_cell
xr15c12 VSS standin_cell
xr15c13 VSS standin_cell
xr15c14 VSS standin_cell
xr15c15 VSS standin_cell
rt_qb0 qb0 VSS 1g
rt_qb1 qb1 VSS 1g
rt_qb2 qb2 VSS 1g
rt_qb3 qb3 VSS 1g
rt_qb4 qb4 VSS 1g
rt_qb5 qb5 VSS 1g
rt_qb6 qb6 VSS 1g
rt_qb7 qb7 VSS 1g
rt_qb8 qb8 VSS 1g
rt_qb9 qb9 VSS 1g
rt_qb10 qb10 VSS 1g
rt_qb11 qb11 VSS 1g
rt_qb12 qb12 VSS 1g
rt_qb13 qb13 VSS 1g
rt_qb14 qb14 VSS 1g
rt_qb15 qb15 VSS 1g

* 100 ps edges centred on the crossing, so that the crossing falls exactly at the access time.
vsense0 Q0 VSS pwl(0 0 {t_read0+a0-50e-12} 0 {t_read0+a0+50e-12} 1.2
+ {t_read1+b0-50e-12} 1.2 {t_read1+b0+50e-12} 0)
vsense1 Q1 VSS pwl(0 1.2 {t_read0+a1-50e-12} 1.2 {t_read0+a1+50e-12} 0
+ {t_read1+b1-50e-12} 0 {t_read1+b1+50e-12} 1.2)
vsense2 Q2 VSS pwl(0 0 {t_read0+a2-50e-12} 0 {t_read0+a2+50e-12} 1.2
+ {t_read1+b2-50e-12} 1.2 {t_read1+b2+50e-12} 0)
vsense3 Q3 VSS pwl(0 1.2 {t_read0+a3-50e-12} 1.2 {t_read0+a3+50e-12} 0
+ {t_read1+b3-50e-12} 0 {t_read1+b3+50e-12} 1.2)
vsense4 Q4 VSS pwl(0 0 {t_read0+a4-50e-12} 0 {t_read0+a4+50e-12} 1.2
+ {t_read1+b4-50e-12} 1.2 {t_read1+b4+50e-12} 0)
vsense5 Q5 VSS pwl(0 1.2 {t_read0+a5-50e-12} 1.2 {t_read0+a5+50e-12} 0
+ {t_read1+b5-50e-12} 0 {t_read1+b5+50e-12} 1.2)
vsense6 Q6 VSS pwl(0 0 {t_read0+a6-50e-12} 0 {t_read0+a6+50e-12} 1.2
+ {t_read1+b6-50e-12} 1.2 {t_read1+b6+50e-12} 0)
vsense7 Q7 VSS pwl(0 1.2 {t_read0+a7-50e-12} 1.2 {t_read0+a7+50e-12} 0
+ {t_read1+b7-50e-12} 0 {t_read1+b7+50e-12} 1.2)
vsense8 Q8 VSS pwl(0 0 {t_read0+a8-50e-12} 0 {t_read0+a8+50e-12} 1.2
+ {t_read1+b8-50e-12} 1.2 {t_read1+b8+50e-12} 0)
vsense9 Q9 VSS pwl(0 1.2 {t_read0+a9-50e-12} 1.2 {t_read0+a9+50e-12} 0
+ {t_read1+b9-50e-12} 0 {t_read1+b9+50e-12} 1.2)
vsense10 Q10 VSS pwl(0 0 {t_read0+a10-50e-12} 0 {t_read0+a10+50e-12} 1.2
+ {t_read1+b10-50e-12} 1.2 {t_read1+b10+50e-12} 0)
vsense11 Q11 VSS pwl(0 1.2 {t_read0+a11-50e-12} 1.2 {t_read0+a11+50e-12} 0
+ {t_read1+b11-50e-12} 0 {t_read1+b11+50e-12} 1.2)
vsense12 Q12 VSS pwl(0 0 {t_read0+a12-50e-12} 0 {t_read0+a12+50e-12} 1.2
+ {t_read1+b12-50e-12} 1.2 {t_read1+b12+50e-12} 0)
vsense13 Q13 VSS pwl(0 1.2 {t_read0+a13-50e-12} 1.2 {t_read0+a13+50e-12} 0
+ {t_read1+b13-50e-12} 0 {t_read1+b13+50e-12} 1.2)
vsense14 Q14 VSS pwl(0 0 {t_read0+a14-50e-12} 0 {t_read0+a14+50e-12} 1.2
+ {t_read1+b14-50e-12} 1.2 {t_read1+b14+50e-12} 0)
vsense15 Q15 VSS pwl(0 1.2 {t_read0+a15-50e-12} 1.2 {t_read0+a15+50e-12} 0
+ {t_read1+b15-50e-12} 0 {t_read1+b15+50e-12} 1.2)
.ends

* DECODER
.subckt puf_rowdec ROW0 ROW1 ROW2 ROW3 WLE DIS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS
rt_row0 ROW0 VSS 1g
rt_row1 ROW1 VSS 1g
rt_row2 ROW2 VSS 1g
rt_row3 ROW3 VSS 1g
rt_wle WLE VSS 1g
rt_dis DIS VSS 1g
rt_vdd VDD VSS 1g
vwl0 WL0 VSS pwl(0 0 10.2e-9 0 10.3e-9 1.2 20.2e-9 1.2 20.3e-9 0)
vwl1 WL1 VSS pwl(0 0 30.2e-9 0 30.3e-9 1.2 40.2e-9 1.2 40.3e-9 0)
vwl2 WL2 VSS 0
vwl3 WL3 VSS 0
vwl4 WL4 VSS 0
vwl5 WL5 VSS 0
vwl6 WL6 VSS 0
vwl7 WL7 VSS 0
vwl8 WL8 VSS 0
vwl9 WL9 VSS 0
vwl10 WL10 VSS 0
vwl11 WL11 VSS 0
vwl12 WL12 VSS 0
vwl13 WL13 VSS 0
vwl14 WL14 VSS 0
vwl15 WL15 VSS 0
.ends

* TIMER
.subckt puf_timer ACLK RD WR DIS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 PCH_N WLE WEN
+ SAE LE DT0 DT1 DT2 DT3 DT4 DT5 DT6 DT7 DT8 DT9 DT10 DT11 DT12 DT13 DT14 DT15 DC0 DC1 DC2 DC3 DC4
+ DC5 DC6 DC7 DC8 DC9 DC10 DC11 DC12 DC13 DC14 DC15 VDD VSS
rt_aclk ACLK VSS 1g
rt_rd RD VSS 1g
rt_wr WR VSS 1g
rt_dis DIS VSS 1g
rt_d0 D0 VSS 1g
rt_d1 D1 VSS 1g
rt_d2 D2 VSS 1g
rt_d3 D3 VSS 1g
rt_d4 D4 VSS 1g
rt_d5 D5 VSS 1g
rt_d6 D6 VSS 1g
rt_d7 D7 VSS 1g
rt_d8 D8 VSS 1g
rt_d9 D9 VSS 1g
rt_d10 D10 VSS 1g
rt_d11 D11 VSS 1g
rt_d12 D12 VSS 1g
rt_d13 D13 VSS 1g
rt_d14 D14 VSS 1g
rt_d15 D15 VSS 1g
rt_vdd VDD VSS 1g
vsae SAE VSS pwl(0 0 12.2e-9 0 12.3e-9 1.2 20.1e-9 1.2 20.2e-9 0
+ 32.2e-9 0 32.3e-9 1.2 40.1e-9 1.2 40.2e-9 0)
vpch_n PCH_N VSS 0
vwle WLE VSS 0
vwen WEN VSS 0
vle LE VSS 0
vdt0 DT0 VSS 0
vdt1 DT1 VSS 0
vdt2 DT2 VSS 0
vdt3 DT3 VSS 0
vdt4 DT4 VSS 0
vdt5 DT5 VSS 0
vdt6 DT6 VSS 0
vdt7 DT7 VSS 0
vdt8 DT8 VSS 0
vdt9 DT9 VSS 0
vdt10 DT10 VSS 0
vdt11 DT11 VSS 0
vdt12 DT12 VSS 0
vdt13 DT13 VSS 0
vdt14 DT14 VSS 0
vdt15 DT15 VSS 0
vdc0 DC0 VSS 0
vdc1 DC1 VSS 0
vdc2 DC2 VSS 0
vdc3 DC3 VSS 0
vdc4 DC4 VSS 0
vdc5 DC5 VSS 0
vdc6 DC6 VSS 0
vdc7 DC7 VSS 0
vdc8 DC8 VSS 0
vdc9 DC9 VSS 0
vdc10 DC10 VSS 0
vdc11 DC11 VSS 0
vdc12 DC12 VSS 0
vdc13 DC13 VSS 0
vdc14 DC14 VSS 0
vdc15 DC15 VSS 0
.ends

* HEADER
.subckt puf_header VDD VDDA HDR_ON VSS
rt_vdd VDD VSS 1g
rt_hdr_on HDR_ON VSS 1g
vvdda VDDA VSS 1.2
.ends

* FOOTER
* VSSA rises 3 mV for 1 ns in the row 1 read.
.subckt puf_footer VSSA SLEEP VDD VSS
rt_sleep SLEEP VSS 1g
rt_vdd VDD VSS 1g
vvssa VSSA VSS pwl(0 0 31e-9 0 31.1e-9 3e-3 32e-9 3e-3 32.1e-9 0)
.ends

* SLEEP SWITCH
* VDDP dips by 3% for 1 ns in the row 0 read.
.subckt puf_sleep SLEEP VDDP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WEN SAE PCH_N
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
rt_sleep SLEEP VSS 1g
rt_vdd VDD VSS 1g
vvddp VDDP VSS pwl(0 1.2 11e-9 1.2 11.1e-9 1.164 12e-9 1.164 12.1e-9 1.2)
.ends

* CELL
.subckt standin_cell vss
rq q vss 1g
.ends

* OUTPUT BUFFER
.subckt sg13g2_buf_1 X A VDD VSS
rt_a A VSS 1g
rt_vdd VDD VSS 1g
rt_x X VSS 1g
.ends
