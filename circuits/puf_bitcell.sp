.subckt puf_bitcell BL BLB WL VDDA VSSA VSS

* PULL-UP
xpl q qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u   ; minimum, its mismatch should decide the power-up
xpr qb q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u

* PULL-DOWN
xnl q qb VSSA VSS sg13_lv_nmos w=0.30u l=0.13u    ; twice the access width, read beta 2
xnr qb q VSSA VSS sg13_lv_nmos w=0.30u l=0.13u

* ACCESS
xal BL WL q VSS sg13_lv_nmos w=0.15u l=0.13u      ; minimum, writes against the minimum pull-up
xar BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u

.ends
