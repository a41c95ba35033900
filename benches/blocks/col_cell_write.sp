Bitcell write at sf_cold
.include ../../circuits/puf_bitcell.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_sf

.param vdd=1.08
.temp -40

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* WRITE 0 OVER 1
* The driver pulls BL low from 1 ns and the word line rises at 2 ns. BLB stays at VDD.
vdrive drive 0 pwl(0 0 1n 0 1.1n {vdd})
vwl wl 0 pwl(0 0 2n 0 2.1n {vdd})
xdriver bl drive vss vss sg13_lv_nmos w=1u l=0.13u
cbl bl vss 25f
xcell bl vdd wl vdd vss vss puf_bitcell
.ic v(bl)={vdd} v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
tran 5p 12n uic
meas tran wl_at when v(wl)=0.54 rise=1
meas tran flip_at when v(xcell.q)=v(xcell.qb) fall=1
meas tran q_end find v(xcell.q) at=12n
meas tran qb_end find v(xcell.qb) at=12n
if q_end < qb_end
  let flip_ps = 1e12*(flip_at - wl_at)
  echo write: flips $&flip_ps ps after the word line
else
  echo write: does not flip
end
.endc
.end
