Sleep switch leakage, wake and access drop
.include ../../circuits/puf_sleep.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* LEAKAGE
* SLEEP high and VDDP held at 0 V, the most that the switch can see across it.
vleak_vdd leak_vdd 0 {vdd}
vleak_vddp leak_vddp 0 0
xleak high leak_vddp leak_wl0 leak_wl1 leak_wl2 leak_wl3 leak_wl4 leak_wl5 leak_wl6 leak_wl7 leak_wl8 leak_wl9 leak_wl10 leak_wl11 leak_wl12 leak_wl13 leak_wl14 leak_wl15 leak_wen leak_sae leak_pch_n leak_q0 leak_q1 leak_q2 leak_q3 leak_q4 leak_q5 leak_q6 leak_q7 leak_q8 leak_q9 leak_q10 leak_q11 leak_q12 leak_q13 leak_q14 leak_q15 leak_vdd vss puf_sleep

* CLAMPS
* Each clamped net is pulled to VDD through 1 Mohm, far more than the leakage of its collapsed driver.
vclamp_vdd clamp_vdd 0 {vdd}
rclamp_vddp clamp_vddp 0 1meg
xclamp high clamp_vddp clamp_wl0 clamp_wl1 clamp_wl2 clamp_wl3 clamp_wl4 clamp_wl5 clamp_wl6 clamp_wl7 clamp_wl8 clamp_wl9 clamp_wl10 clamp_wl11 clamp_wl12 clamp_wl13 clamp_wl14 clamp_wl15 clamp_wen clamp_sae clamp_pch_n clamp_q0 clamp_q1 clamp_q2 clamp_q3 clamp_q4 clamp_q5 clamp_q6 clamp_q7 clamp_q8 clamp_q9 clamp_q10 clamp_q11 clamp_q12 clamp_q13 clamp_q14 clamp_q15 clamp_vdd vss puf_sleep
rclamp_wl0 high clamp_wl0 1meg
rclamp_wl1 high clamp_wl1 1meg
rclamp_wl2 high clamp_wl2 1meg
rclamp_wl3 high clamp_wl3 1meg
rclamp_wl4 high clamp_wl4 1meg
rclamp_wl5 high clamp_wl5 1meg
rclamp_wl6 high clamp_wl6 1meg
rclamp_wl7 high clamp_wl7 1meg
rclamp_wl8 high clamp_wl8 1meg
rclamp_wl9 high clamp_wl9 1meg
rclamp_wl10 high clamp_wl10 1meg
rclamp_wl11 high clamp_wl11 1meg
rclamp_wl12 high clamp_wl12 1meg
rclamp_wl13 high clamp_wl13 1meg
rclamp_wl14 high clamp_wl14 1meg
rclamp_wl15 high clamp_wl15 1meg
rclamp_wen high clamp_wen 1meg
rclamp_sae high clamp_sae 1meg
rclamp_pch_n high clamp_pch_n 1meg
rclamp_q0 high clamp_q0 1meg
rclamp_q1 high clamp_q1 1meg
rclamp_q2 high clamp_q2 1meg
rclamp_q3 high clamp_q3 1meg
rclamp_q4 high clamp_q4 1meg
rclamp_q5 high clamp_q5 1meg
rclamp_q6 high clamp_q6 1meg
rclamp_q7 high clamp_q7 1meg
rclamp_q8 high clamp_q8 1meg
rclamp_q9 high clamp_q9 1meg
rclamp_q10 high clamp_q10 1meg
rclamp_q11 high clamp_q11 1meg
rclamp_q12 high clamp_q12 1meg
rclamp_q13 high clamp_q13 1meg
rclamp_q14 high clamp_q14 1meg
rclamp_q15 high clamp_q15 1meg

* WAKE
* SLEEP falls at 10 ns, driven by an always-on buf_2, into the periphery's capacitance and a 100 uA
* idle draw.
vwake_vdd wake_vdd 0 {vdd}
vwake_in wake_in 0 pwl 0 {vdd} 10n {vdd} 10.1n 0
xwake_buffer wake_sleep wake_in wake_vdd vss sg13g2_buf_2
xwake wake_sleep wake_vddp wake_wl0 wake_wl1 wake_wl2 wake_wl3 wake_wl4 wake_wl5 wake_wl6 wake_wl7 wake_wl8 wake_wl9 wake_wl10 wake_wl11 wake_wl12 wake_wl13 wake_wl14 wake_wl15 wake_wen wake_sae wake_pch_n wake_q0 wake_q1 wake_q2 wake_q3 wake_q4 wake_q5 wake_q6 wake_q7 wake_q8 wake_q9 wake_q10 wake_q11 wake_q12 wake_q13 wake_q14 wake_q15 wake_vdd vss puf_sleep
cwake wake_vddp vss 2p
iwake wake_vddp vss 100u

* ACCESS
* The switch on, and at 20 ns sixteen columns of bit lines (0.64 pF) that a read left at 0.7 VDD are
* connected to VDDP through the precharge's 200 ohm.
vaccess_vdd access_vdd 0 {vdd}
xaccess low access_vddp access_wl0 access_wl1 access_wl2 access_wl3 access_wl4 access_wl5 access_wl6 access_wl7 access_wl8 access_wl9 access_wl10 access_wl11 access_wl12 access_wl13 access_wl14 access_wl15 access_wen access_sae access_pch_n access_q0 access_q1 access_q2 access_q3 access_q4 access_q5 access_q6 access_q7 access_q8 access_q9 access_q10 access_q11 access_q12 access_q13 access_q14 access_q15 access_vdd vss puf_sleep
cbitlines bitlines vss 0.64p
.ic v(bitlines)={0.7*vdd}
sprecharge access_vddp bitlines access_on vss precharge
vaccess_on access_on vss pwl 0 0 20n 0 20.1n 1
.model precharge sw vt=0.5 vh=0.1 ron=200 roff=1g
rleak_wl0 leak_wl0 vss 1meg
rleak_wl1 leak_wl1 vss 1meg
rleak_wl2 leak_wl2 vss 1meg
rleak_wl3 leak_wl3 vss 1meg
rleak_wl4 leak_wl4 vss 1meg
rleak_wl5 leak_wl5 vss 1meg
rleak_wl6 leak_wl6 vss 1meg
rleak_wl7 leak_wl7 vss 1meg
rleak_wl8 leak_wl8 vss 1meg
rleak_wl9 leak_wl9 vss 1meg
rleak_wl10 leak_wl10 vss 1meg
rleak_wl11 leak_wl11 vss 1meg
rleak_wl12 leak_wl12 vss 1meg
rleak_wl13 leak_wl13 vss 1meg
rleak_wl14 leak_wl14 vss 1meg
rleak_wl15 leak_wl15 vss 1meg
rleak_wen leak_wen vss 1meg
rleak_sae leak_sae vss 1meg
rleak_pch_n leak_pch_n vss 1meg
rleak_q0 leak_q0 vss 1meg
rleak_q1 leak_q1 vss 1meg
rleak_q2 leak_q2 vss 1meg
rleak_q3 leak_q3 vss 1meg
rleak_q4 leak_q4 vss 1meg
rleak_q5 leak_q5 vss 1meg
rleak_q6 leak_q6 vss 1meg
rleak_q7 leak_q7 vss 1meg
rleak_q8 leak_q8 vss 1meg
rleak_q9 leak_q9 vss 1meg
rleak_q10 leak_q10 vss 1meg
rleak_q11 leak_q11 vss 1meg
rleak_q12 leak_q12 vss 1meg
rleak_q13 leak_q13 vss 1meg
rleak_q14 leak_q14 vss 1meg
rleak_q15 leak_q15 vss 1meg
rwake_wl0 wake_wl0 vss 1meg
rwake_wl1 wake_wl1 vss 1meg
rwake_wl2 wake_wl2 vss 1meg
rwake_wl3 wake_wl3 vss 1meg
rwake_wl4 wake_wl4 vss 1meg
rwake_wl5 wake_wl5 vss 1meg
rwake_wl6 wake_wl6 vss 1meg
rwake_wl7 wake_wl7 vss 1meg
rwake_wl8 wake_wl8 vss 1meg
rwake_wl9 wake_wl9 vss 1meg
rwake_wl10 wake_wl10 vss 1meg
rwake_wl11 wake_wl11 vss 1meg
rwake_wl12 wake_wl12 vss 1meg
rwake_wl13 wake_wl13 vss 1meg
rwake_wl14 wake_wl14 vss 1meg
rwake_wl15 wake_wl15 vss 1meg
rwake_wen wake_wen vss 1meg
rwake_sae wake_sae vss 1meg
rwake_pch_n wake_pch_n vss 1meg
rwake_q0 wake_q0 vss 1meg
rwake_q1 wake_q1 vss 1meg
rwake_q2 wake_q2 vss 1meg
rwake_q3 wake_q3 vss 1meg
rwake_q4 wake_q4 vss 1meg
rwake_q5 wake_q5 vss 1meg
rwake_q6 wake_q6 vss 1meg
rwake_q7 wake_q7 vss 1meg
rwake_q8 wake_q8 vss 1meg
rwake_q9 wake_q9 vss 1meg
rwake_q10 wake_q10 vss 1meg
rwake_q11 wake_q11 vss 1meg
rwake_q12 wake_q12 vss 1meg
rwake_q13 wake_q13 vss 1meg
rwake_q14 wake_q14 vss 1meg
rwake_q15 wake_q15 vss 1meg
raccess_wl0 access_wl0 vss 1meg
raccess_wl1 access_wl1 vss 1meg
raccess_wl2 access_wl2 vss 1meg
raccess_wl3 access_wl3 vss 1meg
raccess_wl4 access_wl4 vss 1meg
raccess_wl5 access_wl5 vss 1meg
raccess_wl6 access_wl6 vss 1meg
raccess_wl7 access_wl7 vss 1meg
raccess_wl8 access_wl8 vss 1meg
raccess_wl9 access_wl9 vss 1meg
raccess_wl10 access_wl10 vss 1meg
raccess_wl11 access_wl11 vss 1meg
raccess_wl12 access_wl12 vss 1meg
raccess_wl13 access_wl13 vss 1meg
raccess_wl14 access_wl14 vss 1meg
raccess_wl15 access_wl15 vss 1meg
raccess_wen access_wen vss 1meg
raccess_sae access_sae vss 1meg
raccess_pch_n access_pch_n vss 1meg
raccess_q0 access_q0 vss 1meg
raccess_q1 access_q1 vss 1meg
raccess_q2 access_q2 vss 1meg
raccess_q3 access_q3 vss 1meg
raccess_q4 access_q4 vss 1meg
raccess_q5 access_q5 vss 1meg
raccess_q6 access_q6 vss 1meg
raccess_q7 access_q7 vss 1meg
raccess_q8 access_q8 vss 1meg
raccess_q9 access_q9 vss 1meg
raccess_q10 access_q10 vss 1meg
raccess_q11 access_q11 vss 1meg
raccess_q12 access_q12 vss 1meg
raccess_q13 access_q13 vss 1meg
raccess_q14 access_q14 vss 1meg
raccess_q15 access_q15 vss 1meg

* SOLVER
* Under trap the run stopped at ff_hot with 'timestep too small' as SLEEP fell; gear runs through.
.option method=gear

.control
set num_threads=1
save wake_vdd i(vleak_vdd) clamp_wl0 clamp_wen clamp_sae clamp_pch_n clamp_q0 clamp_q15 wake_vddp access_vddp
tran 0.05n 200n
meas tran leak_current find i(vleak_vdd) at=5n
meas tran clamp_wl find v(clamp_wl0) at=5n
meas tran clamp_pch find v(clamp_pch_n) at=5n
meas tran clamp_q find v(clamp_q15) at=5n
meas tran wake_end find v(wake_vddp) at=200n
let wake_level = 0.95 * v(wake_vdd)[0]
meas tran wake_up when v(wake_vddp)=$&wake_level rise=1
meas tran access_before find v(access_vddp) at=19n
meas tran access_low min v(access_vddp) from=20n to=40n
let leak_na = -leak_current * 1e9
let clamp_worst_mv = max(max(clamp_wl, clamp_pch), clamp_q) * 1e3
let wake_ns = (wake_up - 10n) * 1e9
let access_drop_pct = (access_before - access_low) / access_before * 100
print leak_na clamp_worst_mv wake_ns access_drop_pct
.endc
.end
