.subckt puf_wdrv BL BLB DT DC WEN VSS

* BL SIDE
xsl BL WEN nl VSS sg13_lv_nmos w=1u l=0.13u        ; column select next to the bit line, so data edges do not couple onto it
xdl nl DC VSS VSS sg13_lv_nmos w=1u l=0.13u

* BLB SIDE
xsr BLB WEN nr VSS sg13_lv_nmos w=1u l=0.13u
xdr nr DT VSS VSS sg13_lv_nmos w=1u l=0.13u

.ends
