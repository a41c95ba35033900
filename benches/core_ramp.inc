* Supply, idle, HDR_ON and SLEEP sources, and the header, footer, sleep switch and core of the
* power-up and temperature decks, which include puf_core.sp before this file.

* SUPPLY
vsupply vdd 0 {vdd}

* IDLE AND RAMP
* The deck starts from the operating point of idle: SLEEP high with VDDP off and its clamps on, the
* rail clamped, word lines and drivers low, precharge clamped on and the footer on. HDR_ON rises at
* 10 ns with the periphery still asleep, and SLEEP falls 87 cycles later, WAKE_CYCLES and one cycle
* before the first access, as the controller does.
vhdr_on hdr_on_source 0 pwl(0 0 10n 0 10.1n {vdd})
rhdr_on hdr_on_source hdr_on 200
vsleep sleep_source 0 pwl(0 {vdd} 1750n {vdd} 1750.1n 0)
rsleep sleep_source sleep 200
vhold_en hold_en_source 0 0
rhold_en hold_en_source hold_en 200
vwl wl_source 0 0
vdrive drive_source 0 0
vpch_n pch_n_source 0 0

* ALWAYS-ON BUFFERS
xib_hdr_on hdr_on_buf hdr_on vdd 0 sg13g2_buf_2
xib_sleep sleep_buf sleep vdd 0 sg13g2_buf_2
xib_hold_en hold_en_buf hold_en vdd 0 sg13g2_buf_1

* CONTROLS
* Each control is driven through 200 ohm, about the output resistance of the decoder's and timer's cells.
rpch_n pch_n_source pch_n 200
rwen drive_source wen 200
rsae sae 0 200
rwl0 wl_source wl0 200
rwl1 wl_source wl1 200
rwl2 wl_source wl2 200
rwl3 wl_source wl3 200
rwl4 wl_source wl4 200
rwl5 wl_source wl5 200
rwl6 wl_source wl6 200
rwl7 wl_source wl7 200
rwl8 wl_source wl8 200
rwl9 wl_source wl9 200
rwl10 wl_source wl10 200
rwl11 wl_source wl11 200
rwl12 wl_source wl12 200
rwl13 wl_source wl13 200
rwl14 wl_source wl14 200
rwl15 wl_source wl15 200
rdt0 drive_source dt0 200
rdt1 drive_source dt1 200
rdt2 drive_source dt2 200
rdt3 drive_source dt3 200
rdt4 drive_source dt4 200
rdt5 drive_source dt5 200
rdt6 drive_source dt6 200
rdt7 drive_source dt7 200
rdt8 drive_source dt8 200
rdt9 drive_source dt9 200
rdt10 drive_source dt10 200
rdt11 drive_source dt11 200
rdt12 drive_source dt12 200
rdt13 drive_source dt13 200
rdt14 drive_source dt14 200
rdt15 drive_source dt15 200
rdc0 drive_source dc0 200
rdc1 drive_source dc1 200
rdc2 drive_source dc2 200
rdc3 drive_source dc3 200
rdc4 drive_source dc4 200
rdc5 drive_source dc5 200
rdc6 drive_source dc6 200
rdc7 drive_source dc7 200
rdc8 drive_source dc8 200
rdc9 drive_source dc9 200
rdc10 drive_source dc10 200
rdc11 drive_source dc11 200
rdc12 drive_source dc12 200
rdc13 drive_source dc13 200
rdc14 drive_source dc14 200
rdc15 drive_source dc15 200

* BLOCKS
xheader vdd vdda hdr_on_buf 0 puf_header
xfooter vssa hold_en_buf vdd 0 puf_footer
xsleep sleep_buf vddp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wen sae pch_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 puf_sleep
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen sae
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 sense7 sense8 sense9 sense10 sense11 sense12 sense13 sense14 sense15
+ vdda vssa vddp 0
+ puf_core

* OUTPUT BUFFERS
xob_q0 q0 sense0 vddp 0 sg13g2_buf_1
xob_q1 q1 sense1 vddp 0 sg13g2_buf_1
xob_q2 q2 sense2 vddp 0 sg13g2_buf_1
xob_q3 q3 sense3 vddp 0 sg13g2_buf_1
xob_q4 q4 sense4 vddp 0 sg13g2_buf_1
xob_q5 q5 sense5 vddp 0 sg13g2_buf_1
xob_q6 q6 sense6 vddp 0 sg13g2_buf_1
xob_q7 q7 sense7 vddp 0 sg13g2_buf_1
xob_q8 q8 sense8 vddp 0 sg13g2_buf_1
xob_q9 q9 sense9 vddp 0 sg13g2_buf_1
xob_q10 q10 sense10 vddp 0 sg13g2_buf_1
xob_q11 q11 sense11 vddp 0 sg13g2_buf_1
xob_q12 q12 sense12 vddp 0 sg13g2_buf_1
xob_q13 q13 sense13 vddp 0 sg13g2_buf_1
xob_q14 q14 sense14 vddp 0 sg13g2_buf_1
xob_q15 q15 sense15 vddp 0 sg13g2_buf_1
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
