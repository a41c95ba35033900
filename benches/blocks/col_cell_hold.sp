Bitcell hold leakage at ff_hot
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff

.param vdd=1.32
.param vssa=0.25
.temp 110

* CELL
* puf_bitcell ties the NMOS bulks to its pull-down sources, so its devices are repeated here with
* the pull-down sources on VSSA and every NMOS bulk on VSS. Sizes must follow puf_bitcell.
.subckt hold_cell BL BLB WL VDDA VSSA VSS
xpl q qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xpr qb q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
xnl q qb VSSA VSS sg13_lv_nmos w=0.30u l=0.13u
xnr qb q VSSA VSS sg13_lv_nmos w=0.30u l=0.13u
xal BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u
xar BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u
.ends

* SUPPLIES
vvdda vdda 0 {vdd}
vbl bl 0 {vdd}
vvssa vssa 0 {vssa}
vvss vss 0 0
xcell bl bl vss vdda vssa vss hold_cell
.nodeset v(xcell.q)={vdd} v(xcell.qb)={vssa}

.control
set num_threads=1
op
let vdda_na = -1e9*i(vvdda)
let bitline_na = -1e9*i(vbl)
let vssa_na = 1e9*i(vvssa)
let q_v = v(xcell.q)
let qb_v = v(xcell.qb)
print vdda_na bitline_na vssa_na q_v qb_v
.endc
.end
