Timer, one read and one write access, then discharge
.include ../../circuits/puf_timer.sp
.include ../../circuits/puf_rowdec.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The supply and ACLK ramp up in the first nanosecond, so the operating point is the trivial
* one at 0 V. The full-supply operating point does not converge at ss_cold.
vdd vdd 0 pwl 0 0 1n {vdd}
vss vss 0 0

* INPUTS
* A read window from 10 to 20 ns, a write window from 30 to 40 ns, then DIS from 45 to 55 ns
* with ACLK high.
vaclk aclk_src 0 pwl 0 0 1n {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd}
vrd rd_src 0 pwl 0 0 2n 0 2.1n {vdd} 21n {vdd} 21.1n 0
vwr wr_src 0 pwl 0 0 22n 0 22.1n {vdd} 41n {vdd} 41.1n 0
vdis dis_src 0 pwl 0 0 45n 0 45.1n {vdd} 55n {vdd} 55.1n 0
vdata1 one_src 0 pwl 0 0 2n 0 2.1n {vdd}
vdata0 zero_src 0 0
raclk aclk_src aclk 200
rrd rd_src rd 200
rwr wr_src wr 200
rdis dis_src dis 200
rdata0 one_src d0 200
rdata1 zero_src d1 200
rdata2 one_src d2 200
rdata3 zero_src d3 200
rdata4 one_src d4 200
rdata5 zero_src d5 200
rdata6 one_src d6 200
rdata7 zero_src d7 200
rdata8 one_src d8 200
rdata9 zero_src d9 200
rdata10 one_src d10 200
rdata11 zero_src d11 200
rdata12 one_src d12 200
rdata13 zero_src d13 200
rdata14 one_src d14 200
rdata15 zero_src d15 200

xdut aclk rd wr dis d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ pch_n wle wen sae le dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15 vdd vss puf_timer

* ROW DECODER ON WLE
* Row 0 is addressed. Each word line is loaded by 35 fF, its 32 access gates and wire.
xdecoder vss vss vss vss wle dis vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss puf_rowdec
cwl0 wl0 vss 35f
cwl1 wl1 vss 35f
cwl2 wl2 vss 35f
cwl3 wl3 vss 35f
cwl4 wl4 vss 35f
cwl5 wl5 vss 35f
cwl6 wl6 vss 35f
cwl7 wl7 vss 35f
cwl8 wl8 vss 35f
cwl9 wl9 vss 35f
cwl10 wl10 vss 35f
cwl11 wl11 vss 35f
cwl12 wl12 vss 35f
cwl13 wl13 vss 35f
cwl14 wl14 vss 35f
cwl15 wl15 vss 35f

* COLUMN LOADS
* PCH_N: three PMOS gates of 0.75 um per column. WEN: two NMOS column selects of 0.5 um.
* SAE: two NMOS and two PMOS gates of 1 um per sense amplifier. 40 fF of wire on each.
cpch pch_n vss 40f
cwen wen vss 40f
csae sae vss 40f
cle le vss 30f  ; input latch enables of the macro, estimated
xpch0_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch0_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch0_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen0_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen0_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen0_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep0_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen0_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep0_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt0 vss dt0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc0 vss dc0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch1_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch1_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch1_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen1_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen1_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen1_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep1_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen1_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep1_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt1 vss dt1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc1 vss dc1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch2_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch2_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch2_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen2_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen2_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen2_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep2_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen2_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep2_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt2 vss dt2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc2 vss dc2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch3_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch3_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch3_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen3_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen3_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen3_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep3_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen3_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep3_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt3 vss dt3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc3 vss dc3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch4_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch4_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch4_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen4_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen4_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen4_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep4_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen4_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep4_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt4 vss dt4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc4 vss dc4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch5_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch5_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch5_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen5_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen5_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen5_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep5_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen5_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep5_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt5 vss dt5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc5 vss dc5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch6_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch6_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch6_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen6_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen6_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen6_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep6_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen6_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep6_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt6 vss dt6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc6 vss dc6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch7_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch7_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch7_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen7_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen7_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen7_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep7_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen7_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep7_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt7 vss dt7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc7 vss dc7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch8_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch8_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch8_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen8_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen8_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen8_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep8_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen8_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep8_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt8 vss dt8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc8 vss dc8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch9_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch9_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch9_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen9_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen9_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen9_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep9_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen9_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep9_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt9 vss dt9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc9 vss dc9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch10_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch10_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch10_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen10_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen10_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen10_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep10_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen10_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep10_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt10 vss dt10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc10 vss dc10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch11_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch11_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch11_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen11_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen11_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen11_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep11_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen11_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep11_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt11 vss dt11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc11 vss dc11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch12_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch12_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch12_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen12_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen12_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen12_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep12_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen12_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep12_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt12 vss dt12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc12 vss dc12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch13_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch13_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch13_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen13_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen13_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen13_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep13_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen13_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep13_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt13 vss dt13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc13 vss dc13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch14_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch14_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch14_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen14_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen14_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen14_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep14_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen14_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep14_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt14 vss dt14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc14 vss dc14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpch15_1 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch15_2 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xpch15_3 vdd pch_n vdd vdd sg13_lv_pmos w=0.75u l=0.13u
xwen15_1 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xwen15_2 vss wen vss vss sg13_lv_nmos w=0.5u l=0.13u
xsaen15_1 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep15_1 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xsaen15_2 vss sae vss vss sg13_lv_nmos w=1u l=0.13u
xsaep15_2 vdd sae vdd vdd sg13_lv_pmos w=1u l=0.13u
xdt15 vss dt15 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdc15 vss dc15 vss vss sg13_lv_nmos w=0.5u l=0.13u

.control
set num_threads=1
save v(vdd) v(aclk) v(pch_n) v(wle) v(wen) v(sae) v(le) v(wl0) v(dt0) v(dc0) v(dt1) v(dc1)
tran 0.1n 60n

meas tran supply find v(vdd) at=5n
let half = 0.5*supply
let low10 = 0.1*supply
let high90 = 0.9*supply

* access windows
meas tran pch_up_read when v(pch_n)=$&half rise=1 td=5n
meas tran wle_up_read when v(wle)=$&half rise=1 td=5n
meas tran wle_down_read when v(wle)=$&half fall=1 td=5n
meas tran pch_down_read when v(pch_n)=$&half fall=1 td=5n
meas tran wl_up_read when v(wl0)=$&half rise=1 td=5n
meas tran sae_up_read when v(sae)=$&half rise=1 td=5n
meas tran pch_up_write when v(pch_n)=$&half rise=2 td=5n
meas tran wle_up_write when v(wle)=$&half rise=2 td=5n
meas tran wen_up_write when v(wen)=$&half rise=1 td=5n
meas tran wen_down_write when v(wen)=$&half fall=1 td=5n
meas tran wle_down_write when v(wle)=$&half fall=2 td=5n
meas tran pch_down_write when v(pch_n)=$&half fall=2 td=5n
meas tran sae_in_write max v(sae) from=25n to=44n
meas tran wen_in_read max v(wen) from=5n to=24n

* edges
meas tran pch_edge trig v(pch_n) val=$&low10 rise=1 td=5n targ v(pch_n) val=$&high90 rise=1 td=5n
meas tran sae_edge trig v(sae) val=$&low10 rise=1 td=5n targ v(sae) val=$&high90 rise=1 td=5n
meas tran wen_edge trig v(wen) val=$&low10 rise=1 td=5n targ v(wen) val=$&high90 rise=1 td=5n
meas tran wle_edge trig v(wle) val=$&low10 rise=1 td=5n targ v(wle) val=$&high90 rise=1 td=5n

* discharge
meas tran pch_up_dis when v(pch_n)=$&half rise=3 td=5n
meas tran wen_up_dis when v(wen)=$&half rise=2 td=5n
meas tran wl_up_dis when v(wl0)=$&half rise=3 td=5n
meas tran wen_down_dis when v(wen)=$&half fall=2 td=5n
meas tran wl_down_dis when v(wl0)=$&half fall=3 td=5n
meas tran pch_down_dis when v(pch_n)=$&half fall=3 td=5n
meas tran dt0_dis find v(dt0) at=50n
meas tran dc0_dis find v(dc0) at=50n
meas tran dt1_dis find v(dt1) at=50n
meas tran dc1_dis find v(dc1) at=50n
meas tran wen_dis find v(wen) at=50n
meas tran pch_dis find v(pch_n) at=50n

let read_pch_to_wle_ns = (wle_up_read - pch_up_read)*1e9
let read_wle_to_pch_ns = (pch_down_read - wle_down_read)*1e9
let write_pch_to_wen_ns = (wen_up_write - pch_up_write)*1e9
let write_wen_to_pch_ns = (pch_down_write - wen_down_write)*1e9
let write_pch_to_wle_ns = (wle_up_write - pch_up_write)*1e9
let write_wle_to_pch_ns = (pch_down_write - wle_down_write)*1e9
let dis_pch_to_wen_ns = (wen_up_dis - pch_up_dis)*1e9
let dis_pch_to_wl_ns = (wl_up_dis - pch_up_dis)*1e9
let dis_wen_to_pch_ns = (pch_down_dis - wen_down_dis)*1e9
let dis_wl_to_pch_ns = (pch_down_dis - wl_down_dis)*1e9
let overlaps = vector(6)*0
let overlaps[0] = read_pch_to_wle_ns
let overlaps[1] = read_wle_to_pch_ns
let overlaps[2] = write_pch_to_wen_ns
let overlaps[3] = write_wen_to_pch_ns
let overlaps[4] = write_pch_to_wle_ns
let overlaps[5] = write_wle_to_pch_ns
let nonoverlap_min_ns = vecmin(overlaps)
let wle_to_sae_ns = (sae_up_read - wle_up_read)*1e9
let wl_to_sae_ns = (sae_up_read - wl_up_read)*1e9
let wle_to_wl_ns = (wl_up_read - wle_up_read)*1e9
let wle_to_wen_ns = (wen_up_write - wle_up_write)*1e9
let aclk_to_wle_ns = (wle_up_read - 10.05e-9)*1e9
let sae_in_write_mv = sae_in_write*1e3
let wen_in_read_mv = wen_in_read*1e3
let pch_edge_ps = pch_edge*1e12
let sae_edge_ps = sae_edge*1e12
let wen_edge_ps = wen_edge*1e12
let wle_edge_ps = wle_edge*1e12
let drives = vector(6)*0
let drives[0] = dt0_dis
let drives[1] = dc0_dis
let drives[2] = dt1_dis
let drives[3] = dc1_dis
let drives[4] = wen_dis
let drives[5] = pch_dis
let dis_lowest_high_v = vecmin(drives)
print read_pch_to_wle_ns read_wle_to_pch_ns write_pch_to_wen_ns write_wen_to_pch_ns write_pch_to_wle_ns write_wle_to_pch_ns nonoverlap_min_ns
print wle_to_sae_ns wl_to_sae_ns wle_to_wl_ns wle_to_wen_ns aclk_to_wle_ns
print sae_in_write_mv wen_in_read_mv pch_edge_ps sae_edge_ps wen_edge_ps wle_edge_ps
print dis_pch_to_wen_ns dis_pch_to_wl_ns dis_wen_to_pch_ns dis_wl_to_pch_ns dis_lowest_high_v
.endc
.end
