Column read
.include ../../circuits/puf_bitcell.sp
.include ../../circuits/puf_precharge.sp
.include ../../circuits/puf_wdrv.sp
.include ../../circuits/puf_sa.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param state=1
.param word=2.5n    ; word line source rise
.param sense=1.5n   ; sense enable source rise after the word line source

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdda vdda 0 {vdd}

* CONTROLS
vpch pchsrc vss pwl(0 0 2n 0 2.1n {vdd} 9n {vdd} 9.1n 0)
rpch pchsrc pchin 200
xbpch pch_n pchin vdd vss sg13g2_buf_4

vwl wlsrc vss pwl(0 0 {word} 0 {word+0.1n} {vdd} 8n {vdd} 8.1n 0)
rwl wlsrc wlin 200
xbwl wl0 wlin vdd vss sg13g2_buf_4
cwl wl0 vss 10f     ; the row's other 15 cells and its wire

vsae saesrc vss pwl(0 0 {word+sense} 0 {word+sense+0.1n} {vdd} 8.5n {vdd} 8.6n 0)
rsae saesrc saein 200
xbsae sae saein vdd vss sg13g2_buf_4

vwen wensrc vss 0
rwen wensrc wenin 200
xbwen wen wenin vdd vss sg13g2_buf_4
vdt dtsrc vss 0
rdt dtsrc dtin 200
xbdt dt dtin vdd vss sg13g2_buf_4
vdc dcsrc vss 0
rdc dcsrc dcin 200
xbdc dc dcin vdd vss sg13g2_buf_4

* COLUMN
xcell0 bl blb wl0 vdda vss vss puf_bitcell
xcell1 bl blb vss vdda vss vss puf_bitcell
xcell2 bl blb vss vdda vss vss puf_bitcell
xcell3 bl blb vss vdda vss vss puf_bitcell
xcell4 bl blb vss vdda vss vss puf_bitcell
xcell5 bl blb vss vdda vss vss puf_bitcell
xcell6 bl blb vss vdda vss vss puf_bitcell
xcell7 bl blb vss vdda vss vss puf_bitcell
xcell8 bl blb vss vdda vss vss puf_bitcell
xcell9 bl blb vss vdda vss vss puf_bitcell
xcell10 bl blb vss vdda vss vss puf_bitcell
xcell11 bl blb vss vdda vss vss puf_bitcell
xcell12 bl blb vss vdda vss vss puf_bitcell
xcell13 bl blb vss vdda vss vss puf_bitcell
xcell14 bl blb vss vdda vss vss puf_bitcell
xcell15 bl blb vss vdda vss vss puf_bitcell
cbl bl vss 25f      ; bit-line wire
cblb blb vss 25f
xprecharge bl blb pch_n vdd puf_precharge
xdriver bl blb dt dc wen vss puf_wdrv
xsense bl blb sae q qb vdd vss puf_sa
xload qout q vdd vss sg13g2_buf_1
cout qout vss 2f

* INITIAL STATE
* 0 holds the value under test, the other 15 the opposite, which is the worst case for leakage
.ic v(xcell0.q)={vdd*state} v(xcell0.qb)={vdd*(1-state)}
.ic v(xcell1.q)={vdd*(1-state)} v(xcell1.qb)={vdd*state}
.ic v(xcell2.q)={vdd*(1-state)} v(xcell2.qb)={vdd*state}
.ic v(xcell3.q)={vdd*(1-state)} v(xcell3.qb)={vdd*state}
.ic v(xcell4.q)={vdd*(1-state)} v(xcell4.qb)={vdd*state}
.ic v(xcell5.q)={vdd*(1-state)} v(xcell5.qb)={vdd*state}
.ic v(xcell6.q)={vdd*(1-state)} v(xcell6.qb)={vdd*state}
.ic v(xcell7.q)={vdd*(1-state)} v(xcell7.qb)={vdd*state}
.ic v(xcell8.q)={vdd*(1-state)} v(xcell8.qb)={vdd*state}
.ic v(xcell9.q)={vdd*(1-state)} v(xcell9.qb)={vdd*state}
.ic v(xcell10.q)={vdd*(1-state)} v(xcell10.qb)={vdd*state}
.ic v(xcell11.q)={vdd*(1-state)} v(xcell11.qb)={vdd*state}
.ic v(xcell12.q)={vdd*(1-state)} v(xcell12.qb)={vdd*state}
.ic v(xcell13.q)={vdd*(1-state)} v(xcell13.qb)={vdd*state}
.ic v(xcell14.q)={vdd*(1-state)} v(xcell14.qb)={vdd*state}
.ic v(xcell15.q)={vdd*(1-state)} v(xcell15.qb)={vdd*state}
* The latch starts opposite to the expected result, so every read shows an edge on Q.
.ic v(q)={vdd*(1-state)} v(qb)={vdd*state}

.control
set num_threads=1

* READ BETA
tran 10p 10n
let pull_down = @n.xcell0.xnl.nsg13_lv_nmos[w]/@n.xcell0.xnl.nsg13_lv_nmos[l]
let access = @n.xcell0.xal.nsg13_lv_nmos[w]/@n.xcell0.xal.nsg13_lv_nmos[l]
let read_beta = pull_down/access
echo read_beta = $&read_beta

* READ A 1
let half = v(vdd)[0]/2
meas tran wl_at when v(wl0)=$&half rise=1
meas tran sae_at when v(sae)=$&half rise=1
meas tran split_at find v(bl) at=sae_at
meas tran splitb_at find v(blb) at=sae_at
meas tran q_at when v(q)=$&half rise=1
meas tran cell_end find v(xcell0.q) at=10n
let split_1_mv = 1000*(split_at - splitb_at)
let access_1_ns = 1e9*(q_at - wl_at)
echo split_1_mv = $&split_1_mv
echo access_1_ns = $&access_1_ns

* READ A 0
alterparam state = 0
reset
tran 10p 10n
let half = v(vdd)[0]/2
meas tran wl_at when v(wl0)=$&half rise=1
meas tran sae_at when v(sae)=$&half rise=1
meas tran split_at find v(bl) at=sae_at
meas tran splitb_at find v(blb) at=sae_at
meas tran q_at when v(q)=$&half fall=1
let split_0_mv = 1000*(splitb_at - split_at)
let access_0_ns = 1e9*(q_at - wl_at)
echo split_0_mv = $&split_0_mv
echo access_0_ns = $&access_0_ns

.endc
.end
