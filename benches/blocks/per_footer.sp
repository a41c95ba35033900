Footer on resistance, hold sink and wake
.include ../../circuits/puf_footer.sp
.include ../../circuits/puf_bitcell.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Four copies of the footer, each with its own supply so that its current can be read.
vss vss 0 0
vhigh high 0 {vdd}
vlow low 0 0

* ROW READ
* Sixteen cells hold 0 on q, and at 2 ns their word line rises with both bit lines held at VDD, the
* most current a row can draw through the footer in an access.
vread_vdd read_vdd 0 {vdd}
vread_vdda read_vdda 0 {vdd}
vread_wl read_wl 0 pwl 0 0 2n 0 2.1n {vdd}
xread read_vssa low read_vdd vss puf_footer
xr0 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr1 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr2 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr3 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr4 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr5 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr6 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr7 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr8 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr9 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr10 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr11 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr12 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr13 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr14 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
xr15 read_vdda read_vdda read_wl read_vdda read_vssa vss puf_bitcell
.ic v(xr0.q)=0 v(xr1.q)=0 v(xr2.q)=0 v(xr3.q)=0 v(xr4.q)=0 v(xr5.q)=0 v(xr6.q)=0 v(xr7.q)=0
+ v(xr8.q)=0 v(xr9.q)=0 v(xr10.q)=0 v(xr11.q)=0 v(xr12.q)=0 v(xr13.q)=0 v(xr14.q)=0 v(xr15.q)=0
.ic v(xr0.qb)={vdd} v(xr1.qb)={vdd} v(xr2.qb)={vdd} v(xr3.qb)={vdd} v(xr4.qb)={vdd} v(xr5.qb)={vdd}
+ v(xr6.qb)={vdd} v(xr7.qb)={vdd} v(xr8.qb)={vdd} v(xr9.qb)={vdd} v(xr10.qb)={vdd} v(xr11.qb)={vdd}
+ v(xr12.qb)={vdd} v(xr13.qb)={vdd} v(xr14.qb)={vdd} v(xr15.qb)={vdd}

* ON RESISTANCE
* 100 uA into VSSA with the switch on.
von_vdd on_vdd 0 {vdd}
ion vss on_vssa 100u
xon on_vssa low on_vdd vss puf_footer

* HOLD SINK
* VSSA held at 0.3 V and at 0.6 V with HOLD_EN high, near where the hold leaves it cold and at ff_hot:
* the current that the array must leak to hold it there, and the footer's own draw from VDD.
vhold_vdd hold_vdd 0 {vdd}
vhold_vssa hold_vssa 0 0.3
xhold hold_vssa high hold_vdd vss puf_footer
vhot_vdd hot_vdd 0 {vdd}
vhot_vssa hot_vssa 0 0.6
xhot hot_vssa high hot_vdd vss puf_footer

* WAKE
* VSSA starts at 0.6 V on 1 pF, the array's pull-down sources and wiring rounded up, and HOLD_EN falls
* at 5 ns.
vwake_vdd wake_vdd 0 {vdd}
vwake_hold_en wake_hold_en 0 pwl 0 {vdd} 5n {vdd} 5.1n 0
xwake wake_vssa wake_hold_en wake_vdd vss puf_footer
cwake wake_vssa vss 1p
.ic v(wake_vssa)=0.6

.control
set num_threads=1
save v(read_vssa) i(vread_vdda) v(on_vssa) i(vhold_vssa) i(vhold_vdd) i(vhot_vssa) v(wake_vssa)
tran 0.05n 100n
meas tran read_vssa find v(read_vssa) at=4n
meas tran read_current find i(vread_vdda) at=4n
meas tran on_vssa find v(on_vssa) at=4n
meas tran hold_sink find i(vhold_vssa) at=4n
meas tran hot_sink find i(vhot_vssa) at=4n
meas tran hold_supply find i(vhold_vdd) at=4n
meas tran wake_settled when v(wake_vssa)=10m fall=1
let read_vssa_mv = read_vssa * 1e3
let read_row_ua = -read_current * 1e6
let on_ohm = on_vssa / 100u
let hold_sink_na = -hold_sink * 1e9
let hot_sink_na = -hot_sink * 1e9
let footer_na = -hold_supply * 1e9
let wake_ns = (wake_settled - 5n) * 1e9
print read_vssa_mv read_row_ua on_ohm hold_sink_na hot_sink_na footer_na wake_ns
.endc
.end
