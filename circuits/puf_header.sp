.subckt puf_header VDD VDDA HDR_ON VSS

* POWER SWITCH
xswitch VDDA gate VDD VDD sg13_lv_pmos w=32u l=0.2u ng=8  ; 14 mV at 100 uA at ss and 110 C; l=0.2u halves the off leakage of l=0.13u

* RAMP CAPACITOR
xramp gate VDDA cap_cmim w=12.1u l=12.1u  ; 220 fF, VDDA slews at the ramp current over this capacitor

* GATE PULL-UP
xpullup gate HDR_ON VDD VDD sg13_lv_pmos w=1.5u l=0.2u  ; holds the gate within about 100 mV of VDD while the clamp empties the rail through the ramp capacitor

* RAMP CURRENT
* The current source's gate sits on VDD and the enable is below it, so the HDR_ON edge does not
* couple onto the switch gate. The same source takes the gate to VSS after the ramp.
xsource gate VDD tail VSS sg13_lv_nmos w=0.3u l=2u  ; about 15 uA, long so that it stays near saturation on the low gate plateau at ss
xenable tail HDR_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* HEADER OFF
xoffp off HDR_ON VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xoffn off HDR_ON VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* SWITCH SENSE
* A small copy of the switch pulls ON up once the switch starts to conduct, against a weak pull-down
* that holds while the clamp is on (start) or while the header is off (discharge). The weak device
* sits between ON and the short devices so that their gate edges do not reach ON.
xsense on gate VDD VDD sg13_lv_pmos w=3u l=0.2u  ; a tenth of the switch, so ON rises soon after the switch starts to conduct
xweak on VDD weak VSS sg13_lv_nmos w=0.15u l=10u  ; about 2 uA
xreset weak off VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xhold weak clamp VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* RAIL CLAMP
* The clamp holds VDDA through the first fall of the gate, which the ramp capacitor would otherwise
* carry onto the floating rail, and lets go once the switch conducts.
xclampp clamp on VDD VDD sg13_lv_pmos w=0.15u l=6u  ; slow rise, so the clamp comes on after the gate is back at VDD and empties the rail gently
xclampn clamp on VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp VDDA clamp VSS VSS sg13_lv_nmos w=1.5u l=0.13u  ; holds the rail within 10 mV of VSS against the ramp current

.ends
