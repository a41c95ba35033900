Column precharge recovery
.include ../../circuits/puf_bitcell.sp
.include ../../circuits/puf_precharge.sp
.include ../../circuits/puf_wdrv.sp
.include ../../circuits/puf_sa.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdda vdda 0 {vdd}

* CONTROLS
* A write pulls BL to 0 V, then precharge turns on at 9 ns. The equalizer pulls BLB down for a
* moment, so the recovery is the later of the two lines coming back within 50 mV of VDD.
vpch pchsrc vss pwl(0 0 2n 0 2.1n {vdd} 9n {vdd} 9.1n 0)
rpch pchsrc pchin 200
xbpch pch_n pchin vdd vss sg13g2_buf_4
vwl wlsrc vss pwl(0 0 2.5n 0 2.6n {vdd} 8n {vdd} 8.1n 0)
rwl wlsrc wlin 200
xbwl wl0 wlin vdd vss sg13g2_buf_4
cwl wl0 vss 10f     ; the row's other 15 cells and its wire
vwen wensrc vss pwl(0 0 2.5n 0 2.6n {vdd} 8n {vdd} 8.1n 0)
rwen wensrc wenin 200
xbwen wen wenin vdd vss sg13g2_buf_4
vdc dcsrc vss pwl(0 0 1.5n 0 1.6n {vdd} 9.5n {vdd} 9.6n 0)
rdc dcsrc dcin 200
xbdc dc dcin vdd vss sg13g2_buf_4
vdt dtsrc vss 0
rdt dtsrc dtin 200
xbdt dt dtin vdd vss sg13g2_buf_4
vsae saesrc vss 0
rsae saesrc saein 200
xbsae sae saein vdd vss sg13g2_buf_4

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
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}
.ic v(q)=0 v(qb)={vdd}

.control
set num_threads=1
tran 10p 15n
let half = v(vdd)[0]/2
let near = v(vdd)[0] - 0.05
meas tran bl_low find v(bl) at=8.9n
meas tran pch_at when v(pch_n)=$&half fall=1
meas tran bl_at when v(bl)=$&near rise=1 td=9n
meas tran blb_low min v(blb) from=9n to=15n
meas tran blb_at when v(blb)=$&near rise=1 td=9n
let bl_start_mv = 1000*bl_low
let recovery_ns = 1e9*(bl_at - pch_at)
if blb_at > bl_at
  let recovery_ns = 1e9*(blb_at - pch_at)
end
let blb_dip_mv = 1000*(v(vdd)[0] - blb_low)
echo bl_start_mv = $&bl_start_mv
echo recovery_ns = $&recovery_ns
echo blb_dip_mv = $&blb_dip_mv

.endc
.end
