Row decoder, every address, glitches and all-rows override
.include ../../circuits/puf_rowdec.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* INPUTS
* The address steps every 10 ns while WLE is low, WLE is high from 5 to 9 ns of every step,
* and DIS is raised once after the sweep, first with WLE low and then through a WLE pulse.
* A discharge end follows as the controller makes it, with the address at 0: DIS and WLE are
* high from 200 to 300 ns, and PARK from 260 to 320 ns.
* The pulse counts stop the sweep's sources at 180 ns, so the address stays at 0 from there on.
vrow0 row0_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 9)
vrow1 row1_src 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n 4)
vrow2 row2_src 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n 2)
vrow3 row3_src 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n 1)
vwle wle_sweep 0 pulse(0 {vdd} 5n 100p 100p 3.9n 10n 18)
vwle_discharge wle_src wle_sweep pwl 0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0
vdis dis_src 0 pwl 0 0 170.5n 0 170.6n {vdd} 178.4n {vdd} 178.5n 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0
vpark park_src 0 pwl 0 0 260n 0 260.1n {vdd} 320n {vdd} 320.1n 0
rrow0 row0_src row0 200
rrow1 row1_src row1 200
rrow2 row2_src row2 200
rrow3 row3_src row3 200
rwle wle_src wle 200
rdis dis_src dis 200
rpark park_src park 200

xdut row0 row1 row2 row3 wle dis park
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss puf_rowdec

* WORD-LINE LOADS
* Each line carries the 32 access gates of its 16 cells and 20 fF of wire.
cwire0 wl0 vss 20f
xgate0_0 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_1 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_2 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_3 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_4 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_5 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_6 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_7 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_8 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_9 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_10 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_11 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_12 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_13 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_14 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_15 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_16 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_17 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_18 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_19 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_20 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_21 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_22 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_23 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_24 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_25 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_26 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_27 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_28 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_29 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_30 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate0_31 vss wl0 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire1 wl1 vss 20f
xgate1_0 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_1 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_2 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_3 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_4 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_5 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_6 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_7 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_8 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_9 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_10 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_11 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_12 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_13 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_14 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_15 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_16 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_17 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_18 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_19 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_20 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_21 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_22 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_23 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_24 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_25 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_26 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_27 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_28 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_29 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_30 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate1_31 vss wl1 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire2 wl2 vss 20f
xgate2_0 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_1 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_2 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_3 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_4 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_5 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_6 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_7 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_8 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_9 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_10 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_11 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_12 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_13 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_14 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_15 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_16 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_17 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_18 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_19 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_20 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_21 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_22 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_23 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_24 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_25 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_26 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_27 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_28 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_29 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_30 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate2_31 vss wl2 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire3 wl3 vss 20f
xgate3_0 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_1 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_2 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_3 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_4 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_5 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_6 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_7 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_8 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_9 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_10 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_11 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_12 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_13 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_14 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_15 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_16 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_17 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_18 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_19 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_20 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_21 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_22 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_23 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_24 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_25 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_26 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_27 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_28 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_29 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_30 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate3_31 vss wl3 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire4 wl4 vss 20f
xgate4_0 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_1 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_2 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_3 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_4 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_5 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_6 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_7 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_8 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_9 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_10 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_11 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_12 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_13 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_14 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_15 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_16 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_17 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_18 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_19 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_20 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_21 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_22 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_23 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_24 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_25 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_26 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_27 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_28 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_29 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_30 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate4_31 vss wl4 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire5 wl5 vss 20f
xgate5_0 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_1 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_2 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_3 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_4 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_5 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_6 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_7 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_8 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_9 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_10 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_11 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_12 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_13 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_14 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_15 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_16 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_17 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_18 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_19 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_20 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_21 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_22 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_23 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_24 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_25 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_26 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_27 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_28 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_29 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_30 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate5_31 vss wl5 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire6 wl6 vss 20f
xgate6_0 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_1 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_2 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_3 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_4 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_5 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_6 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_7 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_8 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_9 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_10 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_11 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_12 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_13 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_14 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_15 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_16 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_17 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_18 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_19 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_20 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_21 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_22 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_23 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_24 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_25 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_26 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_27 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_28 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_29 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_30 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate6_31 vss wl6 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire7 wl7 vss 20f
xgate7_0 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_1 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_2 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_3 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_4 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_5 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_6 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_7 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_8 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_9 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_10 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_11 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_12 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_13 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_14 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_15 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_16 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_17 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_18 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_19 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_20 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_21 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_22 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_23 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_24 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_25 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_26 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_27 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_28 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_29 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_30 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate7_31 vss wl7 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire8 wl8 vss 20f
xgate8_0 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_1 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_2 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_3 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_4 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_5 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_6 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_7 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_8 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_9 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_10 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_11 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_12 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_13 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_14 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_15 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_16 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_17 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_18 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_19 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_20 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_21 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_22 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_23 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_24 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_25 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_26 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_27 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_28 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_29 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_30 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate8_31 vss wl8 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire9 wl9 vss 20f
xgate9_0 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_1 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_2 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_3 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_4 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_5 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_6 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_7 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_8 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_9 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_10 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_11 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_12 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_13 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_14 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_15 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_16 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_17 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_18 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_19 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_20 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_21 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_22 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_23 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_24 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_25 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_26 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_27 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_28 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_29 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_30 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate9_31 vss wl9 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire10 wl10 vss 20f
xgate10_0 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_1 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_2 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_3 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_4 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_5 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_6 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_7 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_8 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_9 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_10 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_11 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_12 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_13 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_14 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_15 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_16 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_17 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_18 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_19 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_20 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_21 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_22 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_23 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_24 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_25 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_26 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_27 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_28 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_29 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_30 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate10_31 vss wl10 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire11 wl11 vss 20f
xgate11_0 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_1 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_2 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_3 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_4 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_5 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_6 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_7 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_8 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_9 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_10 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_11 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_12 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_13 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_14 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_15 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_16 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_17 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_18 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_19 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_20 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_21 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_22 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_23 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_24 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_25 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_26 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_27 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_28 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_29 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_30 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate11_31 vss wl11 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire12 wl12 vss 20f
xgate12_0 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_1 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_2 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_3 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_4 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_5 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_6 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_7 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_8 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_9 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_10 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_11 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_12 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_13 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_14 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_15 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_16 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_17 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_18 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_19 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_20 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_21 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_22 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_23 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_24 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_25 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_26 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_27 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_28 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_29 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_30 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate12_31 vss wl12 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire13 wl13 vss 20f
xgate13_0 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_1 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_2 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_3 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_4 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_5 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_6 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_7 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_8 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_9 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_10 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_11 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_12 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_13 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_14 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_15 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_16 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_17 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_18 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_19 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_20 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_21 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_22 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_23 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_24 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_25 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_26 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_27 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_28 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_29 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_30 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate13_31 vss wl13 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire14 wl14 vss 20f
xgate14_0 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_1 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_2 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_3 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_4 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_5 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_6 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_7 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_8 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_9 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_10 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_11 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_12 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_13 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_14 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_15 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_16 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_17 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_18 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_19 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_20 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_21 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_22 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_23 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_24 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_25 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_26 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_27 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_28 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_29 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_30 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate14_31 vss wl14 vss vss sg13_lv_nmos w=0.15u l=0.13u
cwire15 wl15 vss 20f
xgate15_0 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_1 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_2 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_3 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_4 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_5 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_6 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_7 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_8 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_9 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_10 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_11 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_12 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_13 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_14 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_15 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_16 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_17 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_18 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_19 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_20 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_21 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_22 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_23 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_24 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_25 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_26 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_27 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_28 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_29 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_30 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u
xgate15_31 vss wl15 vss vss sg13_lv_nmos w=0.15u l=0.13u

.control
set num_threads=1
save v(vdd) v(wle) v(park) v(xdut.vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
tran 1n 340n

meas tran supply find v(vdd) at=1n
let half = 0.5*supply
let delays = vector(16)*0
let glitches = vector(32)*0
let forced = vector(16)*0
meas tran delay0 trig v(wle) val=$&half rise=1 targ v(wl0) val=$&half rise=1
let delays[0] = delay0
meas tran after0 max v(wl0) from=10n to=160n
let glitches[1] = after0
meas tran forced0 min v(wl0) from=176.5n to=178.4n
let forced[0] = forced0
meas tran delay1 trig v(wle) val=$&half rise=2 targ v(wl1) val=$&half rise=1
let delays[1] = delay1
meas tran before1 max v(wl1) from=0 to=10n
let glitches[2] = before1
meas tran after1 max v(wl1) from=20n to=160n
let glitches[3] = after1
meas tran forced1 min v(wl1) from=176.5n to=178.4n
let forced[1] = forced1
meas tran delay2 trig v(wle) val=$&half rise=3 targ v(wl2) val=$&half rise=1
let delays[2] = delay2
meas tran before2 max v(wl2) from=0 to=20n
let glitches[4] = before2
meas tran after2 max v(wl2) from=30n to=160n
let glitches[5] = after2
meas tran forced2 min v(wl2) from=176.5n to=178.4n
let forced[2] = forced2
meas tran delay3 trig v(wle) val=$&half rise=4 targ v(wl3) val=$&half rise=1
let delays[3] = delay3
meas tran before3 max v(wl3) from=0 to=30n
let glitches[6] = before3
meas tran after3 max v(wl3) from=40n to=160n
let glitches[7] = after3
meas tran forced3 min v(wl3) from=176.5n to=178.4n
let forced[3] = forced3
meas tran delay4 trig v(wle) val=$&half rise=5 targ v(wl4) val=$&half rise=1
let delays[4] = delay4
meas tran before4 max v(wl4) from=0 to=40n
let glitches[8] = before4
meas tran after4 max v(wl4) from=50n to=160n
let glitches[9] = after4
meas tran forced4 min v(wl4) from=176.5n to=178.4n
let forced[4] = forced4
meas tran delay5 trig v(wle) val=$&half rise=6 targ v(wl5) val=$&half rise=1
let delays[5] = delay5
meas tran before5 max v(wl5) from=0 to=50n
let glitches[10] = before5
meas tran after5 max v(wl5) from=60n to=160n
let glitches[11] = after5
meas tran forced5 min v(wl5) from=176.5n to=178.4n
let forced[5] = forced5
meas tran delay6 trig v(wle) val=$&half rise=7 targ v(wl6) val=$&half rise=1
let delays[6] = delay6
meas tran before6 max v(wl6) from=0 to=60n
let glitches[12] = before6
meas tran after6 max v(wl6) from=70n to=160n
let glitches[13] = after6
meas tran forced6 min v(wl6) from=176.5n to=178.4n
let forced[6] = forced6
meas tran delay7 trig v(wle) val=$&half rise=8 targ v(wl7) val=$&half rise=1
let delays[7] = delay7
meas tran before7 max v(wl7) from=0 to=70n
let glitches[14] = before7
meas tran after7 max v(wl7) from=80n to=160n
let glitches[15] = after7
meas tran forced7 min v(wl7) from=176.5n to=178.4n
let forced[7] = forced7
meas tran delay8 trig v(wle) val=$&half rise=9 targ v(wl8) val=$&half rise=1
let delays[8] = delay8
meas tran before8 max v(wl8) from=0 to=80n
let glitches[16] = before8
meas tran after8 max v(wl8) from=90n to=160n
let glitches[17] = after8
meas tran forced8 min v(wl8) from=176.5n to=178.4n
let forced[8] = forced8
meas tran delay9 trig v(wle) val=$&half rise=10 targ v(wl9) val=$&half rise=1
let delays[9] = delay9
meas tran before9 max v(wl9) from=0 to=90n
let glitches[18] = before9
meas tran after9 max v(wl9) from=100n to=160n
let glitches[19] = after9
meas tran forced9 min v(wl9) from=176.5n to=178.4n
let forced[9] = forced9
meas tran delay10 trig v(wle) val=$&half rise=11 targ v(wl10) val=$&half rise=1
let delays[10] = delay10
meas tran before10 max v(wl10) from=0 to=100n
let glitches[20] = before10
meas tran after10 max v(wl10) from=110n to=160n
let glitches[21] = after10
meas tran forced10 min v(wl10) from=176.5n to=178.4n
let forced[10] = forced10
meas tran delay11 trig v(wle) val=$&half rise=12 targ v(wl11) val=$&half rise=1
let delays[11] = delay11
meas tran before11 max v(wl11) from=0 to=110n
let glitches[22] = before11
meas tran after11 max v(wl11) from=120n to=160n
let glitches[23] = after11
meas tran forced11 min v(wl11) from=176.5n to=178.4n
let forced[11] = forced11
meas tran delay12 trig v(wle) val=$&half rise=13 targ v(wl12) val=$&half rise=1
let delays[12] = delay12
meas tran before12 max v(wl12) from=0 to=120n
let glitches[24] = before12
meas tran after12 max v(wl12) from=130n to=160n
let glitches[25] = after12
meas tran forced12 min v(wl12) from=176.5n to=178.4n
let forced[12] = forced12
meas tran delay13 trig v(wle) val=$&half rise=14 targ v(wl13) val=$&half rise=1
let delays[13] = delay13
meas tran before13 max v(wl13) from=0 to=130n
let glitches[26] = before13
meas tran after13 max v(wl13) from=140n to=160n
let glitches[27] = after13
meas tran forced13 min v(wl13) from=176.5n to=178.4n
let forced[13] = forced13
meas tran delay14 trig v(wle) val=$&half rise=15 targ v(wl14) val=$&half rise=1
let delays[14] = delay14
meas tran before14 max v(wl14) from=0 to=140n
let glitches[28] = before14
meas tran after14 max v(wl14) from=150n to=160n
let glitches[29] = after14
meas tran forced14 min v(wl14) from=176.5n to=178.4n
let forced[14] = forced14
meas tran delay15 trig v(wle) val=$&half rise=16 targ v(wl15) val=$&half rise=1
let delays[15] = delay15
meas tran before15 max v(wl15) from=0 to=150n
let glitches[30] = before15
meas tran forced15 min v(wl15) from=176.5n to=178.4n
let forced[15] = forced15

* DIS alone selects every row but raises no word line
let held = vector(16)*0
let row = 0
while row < 16
  set rr = "$&row"
  meas tran held_row max v(wl{$rr}) from=171n to=174.4n
  let held[row] = held_row
  let row = row + 1
end

let worst_delay_ns = vecmax(delays)*1e9
let worst_glitch_mv = vecmax(glitches)*1e3
let dis_lowest_wl_v = vecmin(forced)
let dis_alone_highest_wl_mv = vecmax(held)*1e3
print worst_delay_ns worst_glitch_mv dis_lowest_wl_v dis_alone_highest_wl_mv

* DISCHARGE END
* A failed measure keeps its old value, so each one starts from unset, and the run stops at the
* first that still holds it. A word line must cross half the supply before DIS falls at 300 ns,
* because a crossing after it would time WLE and not the rail.
let unset = -1e30
let park_rise = unset
meas tran park_rise when v(park)=$&half rise=1
if park_rise eq unset
  echo "park: PARK does not rise"
  quit 1
end
let park_rail = unset
meas tran park_rail find v(xdut.vwl) at=299n
if park_rail eq unset
  echo "park: the word-line rail is not found at 299 ns"
  quit 1
end
let parked = vector(16)*0
let falls = vector(16)*0
let row = 0
while row < 16
  set rr = "$&row"
  let park_row = unset
  meas tran park_row find v(wl{$rr}) at=299n
  if park_row eq unset
    echo "park: word line $&row is not found at 299 ns"
    quit 1
  end
  let park_row_fall = unset
  meas tran park_row_fall when v(wl{$rr})=$&half fall=1 from=$&park_rise to=300n
  if park_row_fall eq unset
    echo "park: word line $&row stays above half the supply from PARK's rise to DIS's fall"
    quit 1
  end
  let parked[row] = park_row
  let falls[row] = park_row_fall
  let row = row + 1
end

let park_wl_v = vecmax(parked)
let park_rail_v = park_rail
let park_fall_ns = (vecmax(falls) - park_rise)*1e9
print park_wl_v park_rail_v park_fall_ns
.endc
.end
