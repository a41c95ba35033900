* two leaves that both carry the same kit cell
.subckt inv_a Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
.subckt leaf_one X VDD VSS
xi X X VDD VSS inv_a
.ends
.subckt inv_a Y A VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xn Y A VSS VSS sg13_lv_nmos w=0.2u l=0.13u
.ends
