* Pin sources and controller harness of the macro benches that run the controller.
* The deck sets .param t_reset, t_reset_low, t_reset_high (RST_N edges), t_up1, t_down1, t_up2
* (PWRUP edges) and tm_level, and includes circuits/puf_macro.sp and circuits/puf_core.sp.

* SUPPLY
* The source feeds VDD directly. Behind 0.2 to 2 ohm, with or without decoupling, the first
* rail ramp of the whole macro stopped with 'timestep too small' on node vdd.
vsupply vdd 0 {vdd}

* PIN SOURCES
* CLK is a pulse, so each of its edges is a solver breakpoint. The bridge samples CLK only at the
* analog time points, and with tanh edges it passed some edges to the controller up to one 5 ns
* tran step late. First rising edge at 10 ns, period 20 ns (50 MHz).
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vrst rst_n_source 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd} {t_reset_low} {vdd} {t_reset_low+100p} 0
+ {t_reset_high} 0 {t_reset_high+100p} {vdd})
vpwrup pwrup_source 0 pwl(0 0 {t_up1} 0 {t_up1+100p} {vdd} {t_down1} {vdd} {t_down1+100p} 0
+ {t_up2} 0 {t_up2+100p} {vdd})
vtm tm_source 0 {tm_level*vdd}
vscan scan_in_source 0 0

* Each pin is driven through 100 ohm into 5 fF of pad and wiring.
rclk clk_source clk 100
cclk clk 0 5f
rrst_n rst_n_source rst_n 100
crst_n rst_n 0 5f
rpwrup pwrup_source pwrup 100
cpwrup pwrup 0 5f
rtm tm_source tm 100
ctm tm 0 5f
rscan_in scan_in_source scan_in 100
cscan_in scan_in 0 5f

* CONTROLLER
* Every bridge edge and delay is set here, because XSPICE defaults them to 1 ns.
* One threshold at VDD/2 for both levels: with a band between them the bridge passes an unknown
* state on every edge, and Verilog counts 0 to X and X to 1 as two rising clock edges.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f
+ t_rise=100p t_fall=100p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/puf_ctrl.vvp"] delay=200p

* Inputs in the order of the controller's ports: CLK, RST_N, PWRUP, TM, SCAN_IN, Q[15:0].
ainputs [clk rst_n pwrup tm scan_in q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [clk_l rst_n_l pwrup_l tm_l scan_in_l q15_l q14_l q13_l q12_l q11_l q10_l q9_l q8_l q7_l q6_l q5_l
+ q4_l q3_l q2_l q1_l q0_l] to_logic

* Outputs in the order of its ports: SCAN_OUT, SCAN_VALID, DONE, FAIL, HDR_ON, DIS, WL_PARK, SLEEP,
* HOLD_EN, ACLK, RD, WR, ROW[3:0], D[15:0].
actrl [clk_l rst_n_l pwrup_l tm_l scan_in_l q15_l q14_l q13_l q12_l q11_l q10_l q9_l q8_l q7_l q6_l
+ q5_l q4_l q3_l q2_l q1_l q0_l]
+ [scan_out_l scan_valid_l done_l fail_l hdr_on_l dis_l wl_park_l sleep_l hold_en_l aclk_l rd_l wr_l row3_l
+ row2_l row1_l row0_l d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l]
+ controller

aoutputs [scan_out_l scan_valid_l done_l fail_l hdr_on_l dis_l wl_park_l sleep_l hold_en_l aclk_l rd_l wr_l
+ row3_l row2_l row1_l row0_l d15_l d14_l d13_l d12_l d11_l d10_l d9_l d8_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l
+ d0_l]
+ [scan_out_drive scan_valid_drive done_drive fail_drive hdr_on_drive dis_drive wl_park_drive sleep_drive
+ hold_en_drive aclk_drive rd_drive wr_drive row3_drive row2_drive row1_drive row0_drive d15_drive d14_drive
+ d13_drive d12_drive d11_drive d10_drive d9_drive d8_drive d7_drive d6_drive d5_drive d4_drive d3_drive
+ d2_drive d1_drive d0_drive] to_analog

* CONTROLLER OUTPUT DRIVE
* 200 ohm stands for the controller's output cells and routing. The macro's own input buffers
* are the load of the controls; the four SoC outputs see 10 fF.
rhdr_on hdr_on_drive hdr_on 200
rdis dis_drive dis 200
rwl_park wl_park_drive wl_park 200
rsleep sleep_drive sleep 200
rhold_en hold_en_drive hold_en 200
raclk aclk_drive aclk 200
rrd rd_drive rd 200
rwr wr_drive wr 200
rrow0 row0_drive row0 200
rrow1 row1_drive row1 200
rrow2 row2_drive row2 200
rrow3 row3_drive row3 200
rd0 d0_drive d0 200
rd1 d1_drive d1 200
rd2 d2_drive d2 200
rd3 d3_drive d3 200
rd4 d4_drive d4 200
rd5 d5_drive d5 200
rd6 d6_drive d6 200
rd7 d7_drive d7 200
rd8 d8_drive d8 200
rd9 d9_drive d9 200
rd10 d10_drive d10 200
rd11 d11_drive d11 200
rd12 d12_drive d12 200
rd13 d13_drive d13 200
rd14 d14_drive d14 200
rd15 d15_drive d15 200
rscan_out scan_out_drive scan_out 200
cscan_out scan_out 0 10f
rscan_valid scan_valid_drive scan_valid 200
cscan_valid scan_valid 0 10f
rdone done_drive done 200
cdone done 0 10f
rfail fail_drive fail 200
cfail fail 0 10f

* MACRO
* The sense outputs Q also see 5 fF of wiring to the controller.
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f
xdut aclk rd wr dis wl_park hdr_on sleep hold_en row0 row1 row2 row3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_macro
