.subckt puf_bitcell BL BLB WL VDDA VSSA VSS

* PULL-UP
xpl q qb VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u   ; minimum, its threshold spread is the response
xpr qb q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u

* PULL-DOWN
* Wide enough that its spread, weighted by its share of the decision when hot, stays small against the
* pull-up's. Past 1.5 um the drift at ff no longer falls, and every um costs hold current.
xnl q qb VSSA VSS sg13_lv_nmos w=1.50u l=0.13u
xnr qb q VSSA VSS sg13_lv_nmos w=1.50u l=0.13u

* ACCESS
xal BL WL q VSS sg13_lv_nmos w=0.30u l=0.13u      ; read beta 5; a wider device changed no cell at ff
xar BLB WL qb VSS sg13_lv_nmos w=0.30u l=0.13u

.ends
