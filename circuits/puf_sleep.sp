.subckt puf_sleep SLEEP VDDP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WEN SAE PCH_N Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* SWITCH
* Thick-oxide PMOS: 0.055 nA/um off at ff_hot against 1.4 nA/um for the lv device at 0.3 um, so it
* can be made wide enough for the access current and still leak a few tens of nA.
xswitch VDDP SLEEP VDD VDD sg13_hv_pmos w=800u l=0.45u ng=80  ; about 33 ohm at ss_cold, 29 nA off at ff_hot

* DECOUPLING
* Thick oxide, because the same area of lv gate leaks about 0.9 uA at ff_hot in a use.
xdecap VSS VDDP VSS VSS sg13_hv_nmos w=20u l=10u

* CLAMPS
* On real VSS, so they hold the array's word lines low whatever VSSA does.
xclamp_wl0 WL0 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl1 WL1 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl2 WL2 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl3 WL3 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl4 WL4 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl5 WL5 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl6 WL6 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl7 WL7 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl8 WL8 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl9 WL9 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl10 WL10 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl11 WL11 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl12 WL12 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl13 WL13 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl14 WL14 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wl15 WL15 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_wen WEN SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_sae SAE SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_pch_n PCH_N SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q0 Q0 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q1 Q1 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q2 Q2 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q3 Q3 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q4 Q4 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q5 Q5 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q6 Q6 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q7 Q7 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q8 Q8 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q9 Q9 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q10 Q10 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q11 Q11 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q12 Q12 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q13 Q13 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q14 Q14 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xclamp_q15 Q15 SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u

.ends
