Column write and read disturb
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
* Cycle 1 writes a 0 over the 1 of cell 0, cycle 2 writes a 1 back, cycle 3 reads it.
vpch pchsrc vss pwl(0 0 2n 0 2.1n {vdd} 9n {vdd} 9.1n 0 12n 0 12.1n {vdd} 19n {vdd} 19.1n 0 22n 0 22.1n {vdd} 29n {vdd} 29.1n 0)
rpch pchsrc pchin 200
xbpch pch_n pchin vdd vss sg13g2_buf_4
vwl wlsrc vss pwl(0 0 2.5n 0 2.6n {vdd} 8n {vdd} 8.1n 0 12.5n 0 12.6n {vdd} 18n {vdd} 18.1n 0 22.5n 0 22.6n {vdd} 28n {vdd} 28.1n 0)
rwl wlsrc wlin 200
xbwl wl0 wlin vdd vss sg13g2_buf_4
cwl wl0 vss 10f     ; the row's other 15 cells and its wire
vwen wensrc vss pwl(0 0 2.5n 0 2.6n {vdd} 8n {vdd} 8.1n 0 12.5n 0 12.6n {vdd} 18n {vdd} 18.1n 0)
rwen wensrc wenin 200
xbwen wen wenin vdd vss sg13g2_buf_4
vdc dcsrc vss pwl(0 0 1.5n 0 1.6n {vdd} 9.5n {vdd} 9.6n 0)
rdc dcsrc dcin 200
xbdc dc dcin vdd vss sg13g2_buf_4
vdt dtsrc vss pwl(0 0 9.5n 0 9.6n {vdd} 19.5n {vdd} 19.6n 0)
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
tran 10p 31n
let half = v(vdd)[0]/2

* WRITE 0 OVER 1
meas tran wl_at when v(wl0)=$&half rise=1
meas tran flip_at when v(xcell0.q)=v(xcell0.qb) fall=1
let flip_0_ns = 1e9*(flip_at - wl_at)
echo flip_0_ns = $&flip_0_ns

* WRITE 1 OVER 0
meas tran wl_at when v(wl0)=$&half rise=2
meas tran flip_at when v(xcell0.q)=v(xcell0.qb) rise=1
let flip_1_ns = 1e9*(flip_at - wl_at)
echo flip_1_ns = $&flip_1_ns

* READ DISTURB
meas tran bump max v(xcell0.qb) from=22n to=29n
meas tran q_end find v(xcell0.q) at=30n
meas tran qb_end find v(xcell0.qb) at=30n
let read_bump_mv = 1000*bump
echo read_bump_mv = $&read_bump_mv
if q_end < qb_end
  echo read_flips = 1
else
  echo read_flips = 0
end

.endc
.end
