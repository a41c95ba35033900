Bitcell power-up
.include ../../circuits/puf_bitcell.sp
.include ../../circuits/puf_precharge.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2

* SUPPLIES
* The array rail ramps over 400 ns while VDD is up.
vvdd vdd 0 {vdd}
vvss vss 0 0
vvdda vdda 0 pwl(0 0 50n 0 450n {vdd})

* CONTROLS
vpch pchsrc vss 0
rpch pchsrc pchin 200
xbpch pch_n pchin vdd vss sg13g2_buf_4
vwl wlsrc vss 0
rwl wlsrc wlin 200
xbwl wl wlin vdd vss sg13g2_buf_4

* CELL
xcell bl blb wl vdda vss vss puf_bitcell
cbl bl vss 25f
cblb blb vss 25f
xprecharge bl blb pch_n vdd puf_precharge

.control
set num_threads=1
tran 1n 600n
meas tran q_end find v(xcell.q) at=590n
meas tran qb_end find v(xcell.qb) at=590n
meas tran q_mid find v(xcell.q) at=250n
meas tran qb_mid find v(xcell.qb) at=250n
let split_end_mv = 1000*abs(q_end - qb_end)
let split_mid_mv = 1000*abs(q_mid - qb_mid)
if q_end > qb_end
  echo value = 1
else
  echo value = 0
end
echo split_end_mv = $&split_end_mv
echo split_mid_mv = $&split_mid_mv

.endc
.end
