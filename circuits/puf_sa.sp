.subckt puf_sa BL BLB SAE Q QB VDD VSS

* STRONGARM
xtail tail SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u    ; weak, keeps the input overdrive and its beta mismatch down
xinl dl BL tail VSS sg13_lv_nmos w=2u l=0.4u       ; 0.8 um2 for offset, no larger because of kick-back
xinr dr BLB tail VSS sg13_lv_nmos w=2u l=0.4u
xnl outl outr dl VSS sg13_lv_nmos w=2u l=0.5u     ; long, its mismatch is hardly divided by the input stage
xnr outr outl dr VSS sg13_lv_nmos w=2u l=0.5u
xpl outl outr VDD VDD sg13_lv_pmos w=1.5u l=0.3u   ; strong, limits the common dip of both outputs
xpr outr outl VDD VDD sg13_lv_pmos w=1.5u l=0.3u

* RESET
xrol outl SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xror outr SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xrdl dl SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u
xrdr dr SAE VDD VDD sg13_lv_pmos w=0.4u l=0.13u

* OUTPUT BUFFERS
* The latch loads its inputs differently in each stored state, and that alone gave about 50 mV of
* offset, so two inverters isolate it. The first has a low threshold because both outputs dip
* together before the decision, and tripping on that dip would let the latch race.
xsl0n sl outl VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xsl0p sl outl VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsl1n setn sl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsl1p setn sl VDD VDD sg13_lv_pmos w=0.75u l=0.13u
xsr0n sr outr VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xsr0p sr outr VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xsr1n resetn sr VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xsr1p resetn sr VDD VDD sg13_lv_pmos w=0.75u l=0.13u

* NAND LATCH
* outl falls when BL is above BLB, which sets Q. Both outputs sit high while SAE is low, so Q and QB hold.
xqp0 Q setn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xqp1 Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xqn0 Q setn sq VSS sg13_lv_nmos w=0.6u l=0.13u
xqn1 sq QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
xbp0 QB resetn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbp1 QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbn0 QB resetn sb VSS sg13_lv_nmos w=0.6u l=0.13u
xbn1 sb Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u

.ends
