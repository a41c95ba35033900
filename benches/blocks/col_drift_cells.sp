Bare cells over temperature
.include ../../circuits/puf_bitcell.sp
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

.param vdd=1.2
.param tramp=500n
.csparam tramp=tramp
.option seed=1

* SOLVER
* A tight charge tolerance lets the resolving cells set the step. At the default options the run
* stops with 'timestep too small' while the cells resolve.
.option method=trap chgtol=1e-18 trtol=3 klu rshunt=1e12
* Without rshunt the first discharged start stopped at -40 C while its cells resolved.

* SUPPLIES
* The rail ramps from 10 ns through 10 ohm. Bit lines stay at VDD and the word line low.
vvdd vdd 0 {vdd}
vvss vss 0 0
vrail rail 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
rrail rail vdda 10

* CELLS
xc0 vdd vdd vss vdda vss vss puf_bitcell
xc1 vdd vdd vss vdda vss vss puf_bitcell
xc2 vdd vdd vss vdda vss vss puf_bitcell
xc3 vdd vdd vss vdda vss vss puf_bitcell
xc4 vdd vdd vss vdda vss vss puf_bitcell
xc5 vdd vdd vss vdda vss vss puf_bitcell
xc6 vdd vdd vss vdda vss vss puf_bitcell
xc7 vdd vdd vss vdda vss vss puf_bitcell
xc8 vdd vdd vss vdda vss vss puf_bitcell
xc9 vdd vdd vss vdda vss vss puf_bitcell
xc10 vdd vdd vss vdda vss vss puf_bitcell
xc11 vdd vdd vss vdda vss vss puf_bitcell
xc12 vdd vdd vss vdda vss vss puf_bitcell
xc13 vdd vdd vss vdda vss vss puf_bitcell
xc14 vdd vdd vss vdda vss vss puf_bitcell
xc15 vdd vdd vss vdda vss vss puf_bitcell
xc16 vdd vdd vss vdda vss vss puf_bitcell
xc17 vdd vdd vss vdda vss vss puf_bitcell
xc18 vdd vdd vss vdda vss vss puf_bitcell
xc19 vdd vdd vss vdda vss vss puf_bitcell
xc20 vdd vdd vss vdda vss vss puf_bitcell
xc21 vdd vdd vss vdda vss vss puf_bitcell
xc22 vdd vdd vss vdda vss vss puf_bitcell
xc23 vdd vdd vss vdda vss vss puf_bitcell
xc24 vdd vdd vss vdda vss vss puf_bitcell
xc25 vdd vdd vss vdda vss vss puf_bitcell
xc26 vdd vdd vss vdda vss vss puf_bitcell
xc27 vdd vdd vss vdda vss vss puf_bitcell
xc28 vdd vdd vss vdda vss vss puf_bitcell
xc29 vdd vdd vss vdda vss vss puf_bitcell
xc30 vdd vdd vss vdda vss vss puf_bitcell
xc31 vdd vdd vss vdda vss vss puf_bitcell
xc32 vdd vdd vss vdda vss vss puf_bitcell
xc33 vdd vdd vss vdda vss vss puf_bitcell
xc34 vdd vdd vss vdda vss vss puf_bitcell
xc35 vdd vdd vss vdda vss vss puf_bitcell
xc36 vdd vdd vss vdda vss vss puf_bitcell
xc37 vdd vdd vss vdda vss vss puf_bitcell
xc38 vdd vdd vss vdda vss vss puf_bitcell
xc39 vdd vdd vss vdda vss vss puf_bitcell
xc40 vdd vdd vss vdda vss vss puf_bitcell
xc41 vdd vdd vss vdda vss vss puf_bitcell
xc42 vdd vdd vss vdda vss vss puf_bitcell
xc43 vdd vdd vss vdda vss vss puf_bitcell
xc44 vdd vdd vss vdda vss vss puf_bitcell
xc45 vdd vdd vss vdda vss vss puf_bitcell
xc46 vdd vdd vss vdda vss vss puf_bitcell
xc47 vdd vdd vss vdda vss vss puf_bitcell
xc48 vdd vdd vss vdda vss vss puf_bitcell
xc49 vdd vdd vss vdda vss vss puf_bitcell
xc50 vdd vdd vss vdda vss vss puf_bitcell
xc51 vdd vdd vss vdda vss vss puf_bitcell
xc52 vdd vdd vss vdda vss vss puf_bitcell
xc53 vdd vdd vss vdda vss vss puf_bitcell
xc54 vdd vdd vss vdda vss vss puf_bitcell
xc55 vdd vdd vss vdda vss vss puf_bitcell
xc56 vdd vdd vss vdda vss vss puf_bitcell
xc57 vdd vdd vss vdda vss vss puf_bitcell
xc58 vdd vdd vss vdda vss vss puf_bitcell
xc59 vdd vdd vss vdda vss vss puf_bitcell
xc60 vdd vdd vss vdda vss vss puf_bitcell
xc61 vdd vdd vss vdda vss vss puf_bitcell
xc62 vdd vdd vss vdda vss vss puf_bitcell
xc63 vdd vdd vss vdda vss vss puf_bitcell
xc64 vdd vdd vss vdda vss vss puf_bitcell
xc65 vdd vdd vss vdda vss vss puf_bitcell
xc66 vdd vdd vss vdda vss vss puf_bitcell
xc67 vdd vdd vss vdda vss vss puf_bitcell
xc68 vdd vdd vss vdda vss vss puf_bitcell
xc69 vdd vdd vss vdda vss vss puf_bitcell
xc70 vdd vdd vss vdda vss vss puf_bitcell
xc71 vdd vdd vss vdda vss vss puf_bitcell
xc72 vdd vdd vss vdda vss vss puf_bitcell
xc73 vdd vdd vss vdda vss vss puf_bitcell
xc74 vdd vdd vss vdda vss vss puf_bitcell
xc75 vdd vdd vss vdda vss vss puf_bitcell
xc76 vdd vdd vss vdda vss vss puf_bitcell
xc77 vdd vdd vss vdda vss vss puf_bitcell
xc78 vdd vdd vss vdda vss vss puf_bitcell
xc79 vdd vdd vss vdda vss vss puf_bitcell
xc80 vdd vdd vss vdda vss vss puf_bitcell
xc81 vdd vdd vss vdda vss vss puf_bitcell
xc82 vdd vdd vss vdda vss vss puf_bitcell
xc83 vdd vdd vss vdda vss vss puf_bitcell
xc84 vdd vdd vss vdda vss vss puf_bitcell
xc85 vdd vdd vss vdda vss vss puf_bitcell
xc86 vdd vdd vss vdda vss vss puf_bitcell
xc87 vdd vdd vss vdda vss vss puf_bitcell
xc88 vdd vdd vss vdda vss vss puf_bitcell
xc89 vdd vdd vss vdda vss vss puf_bitcell
xc90 vdd vdd vss vdda vss vss puf_bitcell
xc91 vdd vdd vss vdda vss vss puf_bitcell
xc92 vdd vdd vss vdda vss vss puf_bitcell
xc93 vdd vdd vss vdda vss vss puf_bitcell
xc94 vdd vdd vss vdda vss vss puf_bitcell
xc95 vdd vdd vss vdda vss vss puf_bitcell
xc96 vdd vdd vss vdda vss vss puf_bitcell
xc97 vdd vdd vss vdda vss vss puf_bitcell
xc98 vdd vdd vss vdda vss vss puf_bitcell
xc99 vdd vdd vss vdda vss vss puf_bitcell
xc100 vdd vdd vss vdda vss vss puf_bitcell
xc101 vdd vdd vss vdda vss vss puf_bitcell
xc102 vdd vdd vss vdda vss vss puf_bitcell
xc103 vdd vdd vss vdda vss vss puf_bitcell
xc104 vdd vdd vss vdda vss vss puf_bitcell
xc105 vdd vdd vss vdda vss vss puf_bitcell
xc106 vdd vdd vss vdda vss vss puf_bitcell
xc107 vdd vdd vss vdda vss vss puf_bitcell
xc108 vdd vdd vss vdda vss vss puf_bitcell
xc109 vdd vdd vss vdda vss vss puf_bitcell
xc110 vdd vdd vss vdda vss vss puf_bitcell
xc111 vdd vdd vss vdda vss vss puf_bitcell
xc112 vdd vdd vss vdda vss vss puf_bitcell
xc113 vdd vdd vss vdda vss vss puf_bitcell
xc114 vdd vdd vss vdda vss vss puf_bitcell
xc115 vdd vdd vss vdda vss vss puf_bitcell
xc116 vdd vdd vss vdda vss vss puf_bitcell
xc117 vdd vdd vss vdda vss vss puf_bitcell
xc118 vdd vdd vss vdda vss vss puf_bitcell
xc119 vdd vdd vss vdda vss vss puf_bitcell
xc120 vdd vdd vss vdda vss vss puf_bitcell
xc121 vdd vdd vss vdda vss vss puf_bitcell
xc122 vdd vdd vss vdda vss vss puf_bitcell
xc123 vdd vdd vss vdda vss vss puf_bitcell
xc124 vdd vdd vss vdda vss vss puf_bitcell
xc125 vdd vdd vss vdda vss vss puf_bitcell
xc126 vdd vdd vss vdda vss vss puf_bitcell
xc127 vdd vdd vss vdda vss vss puf_bitcell
xc128 vdd vdd vss vdda vss vss puf_bitcell
xc129 vdd vdd vss vdda vss vss puf_bitcell
xc130 vdd vdd vss vdda vss vss puf_bitcell
xc131 vdd vdd vss vdda vss vss puf_bitcell
xc132 vdd vdd vss vdda vss vss puf_bitcell
xc133 vdd vdd vss vdda vss vss puf_bitcell
xc134 vdd vdd vss vdda vss vss puf_bitcell
xc135 vdd vdd vss vdda vss vss puf_bitcell
xc136 vdd vdd vss vdda vss vss puf_bitcell
xc137 vdd vdd vss vdda vss vss puf_bitcell
xc138 vdd vdd vss vdda vss vss puf_bitcell
xc139 vdd vdd vss vdda vss vss puf_bitcell
xc140 vdd vdd vss vdda vss vss puf_bitcell
xc141 vdd vdd vss vdda vss vss puf_bitcell
xc142 vdd vdd vss vdda vss vss puf_bitcell
xc143 vdd vdd vss vdda vss vss puf_bitcell
xc144 vdd vdd vss vdda vss vss puf_bitcell
xc145 vdd vdd vss vdda vss vss puf_bitcell
xc146 vdd vdd vss vdda vss vss puf_bitcell
xc147 vdd vdd vss vdda vss vss puf_bitcell
xc148 vdd vdd vss vdda vss vss puf_bitcell
xc149 vdd vdd vss vdda vss vss puf_bitcell
xc150 vdd vdd vss vdda vss vss puf_bitcell
xc151 vdd vdd vss vdda vss vss puf_bitcell
xc152 vdd vdd vss vdda vss vss puf_bitcell
xc153 vdd vdd vss vdda vss vss puf_bitcell
xc154 vdd vdd vss vdda vss vss puf_bitcell
xc155 vdd vdd vss vdda vss vss puf_bitcell
xc156 vdd vdd vss vdda vss vss puf_bitcell
xc157 vdd vdd vss vdda vss vss puf_bitcell
xc158 vdd vdd vss vdda vss vss puf_bitcell
xc159 vdd vdd vss vdda vss vss puf_bitcell
xc160 vdd vdd vss vdda vss vss puf_bitcell
xc161 vdd vdd vss vdda vss vss puf_bitcell
xc162 vdd vdd vss vdda vss vss puf_bitcell
xc163 vdd vdd vss vdda vss vss puf_bitcell
xc164 vdd vdd vss vdda vss vss puf_bitcell
xc165 vdd vdd vss vdda vss vss puf_bitcell
xc166 vdd vdd vss vdda vss vss puf_bitcell
xc167 vdd vdd vss vdda vss vss puf_bitcell
xc168 vdd vdd vss vdda vss vss puf_bitcell
xc169 vdd vdd vss vdda vss vss puf_bitcell
xc170 vdd vdd vss vdda vss vss puf_bitcell
xc171 vdd vdd vss vdda vss vss puf_bitcell
xc172 vdd vdd vss vdda vss vss puf_bitcell
xc173 vdd vdd vss vdda vss vss puf_bitcell
xc174 vdd vdd vss vdda vss vss puf_bitcell
xc175 vdd vdd vss vdda vss vss puf_bitcell
xc176 vdd vdd vss vdda vss vss puf_bitcell
xc177 vdd vdd vss vdda vss vss puf_bitcell
xc178 vdd vdd vss vdda vss vss puf_bitcell
xc179 vdd vdd vss vdda vss vss puf_bitcell
xc180 vdd vdd vss vdda vss vss puf_bitcell
xc181 vdd vdd vss vdda vss vss puf_bitcell
xc182 vdd vdd vss vdda vss vss puf_bitcell
xc183 vdd vdd vss vdda vss vss puf_bitcell
xc184 vdd vdd vss vdda vss vss puf_bitcell
xc185 vdd vdd vss vdda vss vss puf_bitcell
xc186 vdd vdd vss vdda vss vss puf_bitcell
xc187 vdd vdd vss vdda vss vss puf_bitcell
xc188 vdd vdd vss vdda vss vss puf_bitcell
xc189 vdd vdd vss vdda vss vss puf_bitcell
xc190 vdd vdd vss vdda vss vss puf_bitcell
xc191 vdd vdd vss vdda vss vss puf_bitcell
xc192 vdd vdd vss vdda vss vss puf_bitcell
xc193 vdd vdd vss vdda vss vss puf_bitcell
xc194 vdd vdd vss vdda vss vss puf_bitcell
xc195 vdd vdd vss vdda vss vss puf_bitcell
xc196 vdd vdd vss vdda vss vss puf_bitcell
xc197 vdd vdd vss vdda vss vss puf_bitcell
xc198 vdd vdd vss vdda vss vss puf_bitcell
xc199 vdd vdd vss vdda vss vss puf_bitcell
xc200 vdd vdd vss vdda vss vss puf_bitcell
xc201 vdd vdd vss vdda vss vss puf_bitcell
xc202 vdd vdd vss vdda vss vss puf_bitcell
xc203 vdd vdd vss vdda vss vss puf_bitcell
xc204 vdd vdd vss vdda vss vss puf_bitcell
xc205 vdd vdd vss vdda vss vss puf_bitcell
xc206 vdd vdd vss vdda vss vss puf_bitcell
xc207 vdd vdd vss vdda vss vss puf_bitcell
xc208 vdd vdd vss vdda vss vss puf_bitcell
xc209 vdd vdd vss vdda vss vss puf_bitcell
xc210 vdd vdd vss vdda vss vss puf_bitcell
xc211 vdd vdd vss vdda vss vss puf_bitcell
xc212 vdd vdd vss vdda vss vss puf_bitcell
xc213 vdd vdd vss vdda vss vss puf_bitcell
xc214 vdd vdd vss vdda vss vss puf_bitcell
xc215 vdd vdd vss vdda vss vss puf_bitcell
xc216 vdd vdd vss vdda vss vss puf_bitcell
xc217 vdd vdd vss vdda vss vss puf_bitcell
xc218 vdd vdd vss vdda vss vss puf_bitcell
xc219 vdd vdd vss vdda vss vss puf_bitcell
xc220 vdd vdd vss vdda vss vss puf_bitcell
xc221 vdd vdd vss vdda vss vss puf_bitcell
xc222 vdd vdd vss vdda vss vss puf_bitcell
xc223 vdd vdd vss vdda vss vss puf_bitcell
xc224 vdd vdd vss vdda vss vss puf_bitcell
xc225 vdd vdd vss vdda vss vss puf_bitcell
xc226 vdd vdd vss vdda vss vss puf_bitcell
xc227 vdd vdd vss vdda vss vss puf_bitcell
xc228 vdd vdd vss vdda vss vss puf_bitcell
xc229 vdd vdd vss vdda vss vss puf_bitcell
xc230 vdd vdd vss vdda vss vss puf_bitcell
xc231 vdd vdd vss vdda vss vss puf_bitcell
xc232 vdd vdd vss vdda vss vss puf_bitcell
xc233 vdd vdd vss vdda vss vss puf_bitcell
xc234 vdd vdd vss vdda vss vss puf_bitcell
xc235 vdd vdd vss vdda vss vss puf_bitcell
xc236 vdd vdd vss vdda vss vss puf_bitcell
xc237 vdd vdd vss vdda vss vss puf_bitcell
xc238 vdd vdd vss vdda vss vss puf_bitcell
xc239 vdd vdd vss vdda vss vss puf_bitcell
xc240 vdd vdd vss vdda vss vss puf_bitcell
xc241 vdd vdd vss vdda vss vss puf_bitcell
xc242 vdd vdd vss vdda vss vss puf_bitcell
xc243 vdd vdd vss vdda vss vss puf_bitcell
xc244 vdd vdd vss vdda vss vss puf_bitcell
xc245 vdd vdd vss vdda vss vss puf_bitcell
xc246 vdd vdd vss vdda vss vss puf_bitcell
xc247 vdd vdd vss vdda vss vss puf_bitcell
xc248 vdd vdd vss vdda vss vss puf_bitcell
xc249 vdd vdd vss vdda vss vss puf_bitcell
xc250 vdd vdd vss vdda vss vss puf_bitcell
xc251 vdd vdd vss vdda vss vss puf_bitcell
xc252 vdd vdd vss vdda vss vss puf_bitcell
xc253 vdd vdd vss vdda vss vss puf_bitcell
xc254 vdd vdd vss vdda vss vss puf_bitcell
xc255 vdd vdd vss vdda vss vss puf_bitcell

* START
* Every storage node starts at 0 V, as the discharge leaves it. An operating point at a dead rail
* would instead set each cell to the leakage balance of its access devices, a split of several mV
* that the ramp then amplifies.
.ic v(xc0.q)=0 v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)=0
.ic v(xc16.q)=0 v(xc16.qb)=0
.ic v(xc17.q)=0 v(xc17.qb)=0
.ic v(xc18.q)=0 v(xc18.qb)=0
.ic v(xc19.q)=0 v(xc19.qb)=0
.ic v(xc20.q)=0 v(xc20.qb)=0
.ic v(xc21.q)=0 v(xc21.qb)=0
.ic v(xc22.q)=0 v(xc22.qb)=0
.ic v(xc23.q)=0 v(xc23.qb)=0
.ic v(xc24.q)=0 v(xc24.qb)=0
.ic v(xc25.q)=0 v(xc25.qb)=0
.ic v(xc26.q)=0 v(xc26.qb)=0
.ic v(xc27.q)=0 v(xc27.qb)=0
.ic v(xc28.q)=0 v(xc28.qb)=0
.ic v(xc29.q)=0 v(xc29.qb)=0
.ic v(xc30.q)=0 v(xc30.qb)=0
.ic v(xc31.q)=0 v(xc31.qb)=0
.ic v(xc32.q)=0 v(xc32.qb)=0
.ic v(xc33.q)=0 v(xc33.qb)=0
.ic v(xc34.q)=0 v(xc34.qb)=0
.ic v(xc35.q)=0 v(xc35.qb)=0
.ic v(xc36.q)=0 v(xc36.qb)=0
.ic v(xc37.q)=0 v(xc37.qb)=0
.ic v(xc38.q)=0 v(xc38.qb)=0
.ic v(xc39.q)=0 v(xc39.qb)=0
.ic v(xc40.q)=0 v(xc40.qb)=0
.ic v(xc41.q)=0 v(xc41.qb)=0
.ic v(xc42.q)=0 v(xc42.qb)=0
.ic v(xc43.q)=0 v(xc43.qb)=0
.ic v(xc44.q)=0 v(xc44.qb)=0
.ic v(xc45.q)=0 v(xc45.qb)=0
.ic v(xc46.q)=0 v(xc46.qb)=0
.ic v(xc47.q)=0 v(xc47.qb)=0
.ic v(xc48.q)=0 v(xc48.qb)=0
.ic v(xc49.q)=0 v(xc49.qb)=0
.ic v(xc50.q)=0 v(xc50.qb)=0
.ic v(xc51.q)=0 v(xc51.qb)=0
.ic v(xc52.q)=0 v(xc52.qb)=0
.ic v(xc53.q)=0 v(xc53.qb)=0
.ic v(xc54.q)=0 v(xc54.qb)=0
.ic v(xc55.q)=0 v(xc55.qb)=0
.ic v(xc56.q)=0 v(xc56.qb)=0
.ic v(xc57.q)=0 v(xc57.qb)=0
.ic v(xc58.q)=0 v(xc58.qb)=0
.ic v(xc59.q)=0 v(xc59.qb)=0
.ic v(xc60.q)=0 v(xc60.qb)=0
.ic v(xc61.q)=0 v(xc61.qb)=0
.ic v(xc62.q)=0 v(xc62.qb)=0
.ic v(xc63.q)=0 v(xc63.qb)=0
.ic v(xc64.q)=0 v(xc64.qb)=0
.ic v(xc65.q)=0 v(xc65.qb)=0
.ic v(xc66.q)=0 v(xc66.qb)=0
.ic v(xc67.q)=0 v(xc67.qb)=0
.ic v(xc68.q)=0 v(xc68.qb)=0
.ic v(xc69.q)=0 v(xc69.qb)=0
.ic v(xc70.q)=0 v(xc70.qb)=0
.ic v(xc71.q)=0 v(xc71.qb)=0
.ic v(xc72.q)=0 v(xc72.qb)=0
.ic v(xc73.q)=0 v(xc73.qb)=0
.ic v(xc74.q)=0 v(xc74.qb)=0
.ic v(xc75.q)=0 v(xc75.qb)=0
.ic v(xc76.q)=0 v(xc76.qb)=0
.ic v(xc77.q)=0 v(xc77.qb)=0
.ic v(xc78.q)=0 v(xc78.qb)=0
.ic v(xc79.q)=0 v(xc79.qb)=0
.ic v(xc80.q)=0 v(xc80.qb)=0
.ic v(xc81.q)=0 v(xc81.qb)=0
.ic v(xc82.q)=0 v(xc82.qb)=0
.ic v(xc83.q)=0 v(xc83.qb)=0
.ic v(xc84.q)=0 v(xc84.qb)=0
.ic v(xc85.q)=0 v(xc85.qb)=0
.ic v(xc86.q)=0 v(xc86.qb)=0
.ic v(xc87.q)=0 v(xc87.qb)=0
.ic v(xc88.q)=0 v(xc88.qb)=0
.ic v(xc89.q)=0 v(xc89.qb)=0
.ic v(xc90.q)=0 v(xc90.qb)=0
.ic v(xc91.q)=0 v(xc91.qb)=0
.ic v(xc92.q)=0 v(xc92.qb)=0
.ic v(xc93.q)=0 v(xc93.qb)=0
.ic v(xc94.q)=0 v(xc94.qb)=0
.ic v(xc95.q)=0 v(xc95.qb)=0
.ic v(xc96.q)=0 v(xc96.qb)=0
.ic v(xc97.q)=0 v(xc97.qb)=0
.ic v(xc98.q)=0 v(xc98.qb)=0
.ic v(xc99.q)=0 v(xc99.qb)=0
.ic v(xc100.q)=0 v(xc100.qb)=0
.ic v(xc101.q)=0 v(xc101.qb)=0
.ic v(xc102.q)=0 v(xc102.qb)=0
.ic v(xc103.q)=0 v(xc103.qb)=0
.ic v(xc104.q)=0 v(xc104.qb)=0
.ic v(xc105.q)=0 v(xc105.qb)=0
.ic v(xc106.q)=0 v(xc106.qb)=0
.ic v(xc107.q)=0 v(xc107.qb)=0
.ic v(xc108.q)=0 v(xc108.qb)=0
.ic v(xc109.q)=0 v(xc109.qb)=0
.ic v(xc110.q)=0 v(xc110.qb)=0
.ic v(xc111.q)=0 v(xc111.qb)=0
.ic v(xc112.q)=0 v(xc112.qb)=0
.ic v(xc113.q)=0 v(xc113.qb)=0
.ic v(xc114.q)=0 v(xc114.qb)=0
.ic v(xc115.q)=0 v(xc115.qb)=0
.ic v(xc116.q)=0 v(xc116.qb)=0
.ic v(xc117.q)=0 v(xc117.qb)=0
.ic v(xc118.q)=0 v(xc118.qb)=0
.ic v(xc119.q)=0 v(xc119.qb)=0
.ic v(xc120.q)=0 v(xc120.qb)=0
.ic v(xc121.q)=0 v(xc121.qb)=0
.ic v(xc122.q)=0 v(xc122.qb)=0
.ic v(xc123.q)=0 v(xc123.qb)=0
.ic v(xc124.q)=0 v(xc124.qb)=0
.ic v(xc125.q)=0 v(xc125.qb)=0
.ic v(xc126.q)=0 v(xc126.qb)=0
.ic v(xc127.q)=0 v(xc127.qb)=0
.ic v(xc128.q)=0 v(xc128.qb)=0
.ic v(xc129.q)=0 v(xc129.qb)=0
.ic v(xc130.q)=0 v(xc130.qb)=0
.ic v(xc131.q)=0 v(xc131.qb)=0
.ic v(xc132.q)=0 v(xc132.qb)=0
.ic v(xc133.q)=0 v(xc133.qb)=0
.ic v(xc134.q)=0 v(xc134.qb)=0
.ic v(xc135.q)=0 v(xc135.qb)=0
.ic v(xc136.q)=0 v(xc136.qb)=0
.ic v(xc137.q)=0 v(xc137.qb)=0
.ic v(xc138.q)=0 v(xc138.qb)=0
.ic v(xc139.q)=0 v(xc139.qb)=0
.ic v(xc140.q)=0 v(xc140.qb)=0
.ic v(xc141.q)=0 v(xc141.qb)=0
.ic v(xc142.q)=0 v(xc142.qb)=0
.ic v(xc143.q)=0 v(xc143.qb)=0
.ic v(xc144.q)=0 v(xc144.qb)=0
.ic v(xc145.q)=0 v(xc145.qb)=0
.ic v(xc146.q)=0 v(xc146.qb)=0
.ic v(xc147.q)=0 v(xc147.qb)=0
.ic v(xc148.q)=0 v(xc148.qb)=0
.ic v(xc149.q)=0 v(xc149.qb)=0
.ic v(xc150.q)=0 v(xc150.qb)=0
.ic v(xc151.q)=0 v(xc151.qb)=0
.ic v(xc152.q)=0 v(xc152.qb)=0
.ic v(xc153.q)=0 v(xc153.qb)=0
.ic v(xc154.q)=0 v(xc154.qb)=0
.ic v(xc155.q)=0 v(xc155.qb)=0
.ic v(xc156.q)=0 v(xc156.qb)=0
.ic v(xc157.q)=0 v(xc157.qb)=0
.ic v(xc158.q)=0 v(xc158.qb)=0
.ic v(xc159.q)=0 v(xc159.qb)=0
.ic v(xc160.q)=0 v(xc160.qb)=0
.ic v(xc161.q)=0 v(xc161.qb)=0
.ic v(xc162.q)=0 v(xc162.qb)=0
.ic v(xc163.q)=0 v(xc163.qb)=0
.ic v(xc164.q)=0 v(xc164.qb)=0
.ic v(xc165.q)=0 v(xc165.qb)=0
.ic v(xc166.q)=0 v(xc166.qb)=0
.ic v(xc167.q)=0 v(xc167.qb)=0
.ic v(xc168.q)=0 v(xc168.qb)=0
.ic v(xc169.q)=0 v(xc169.qb)=0
.ic v(xc170.q)=0 v(xc170.qb)=0
.ic v(xc171.q)=0 v(xc171.qb)=0
.ic v(xc172.q)=0 v(xc172.qb)=0
.ic v(xc173.q)=0 v(xc173.qb)=0
.ic v(xc174.q)=0 v(xc174.qb)=0
.ic v(xc175.q)=0 v(xc175.qb)=0
.ic v(xc176.q)=0 v(xc176.qb)=0
.ic v(xc177.q)=0 v(xc177.qb)=0
.ic v(xc178.q)=0 v(xc178.qb)=0
.ic v(xc179.q)=0 v(xc179.qb)=0
.ic v(xc180.q)=0 v(xc180.qb)=0
.ic v(xc181.q)=0 v(xc181.qb)=0
.ic v(xc182.q)=0 v(xc182.qb)=0
.ic v(xc183.q)=0 v(xc183.qb)=0
.ic v(xc184.q)=0 v(xc184.qb)=0
.ic v(xc185.q)=0 v(xc185.qb)=0
.ic v(xc186.q)=0 v(xc186.qb)=0
.ic v(xc187.q)=0 v(xc187.qb)=0
.ic v(xc188.q)=0 v(xc188.qb)=0
.ic v(xc189.q)=0 v(xc189.qb)=0
.ic v(xc190.q)=0 v(xc190.qb)=0
.ic v(xc191.q)=0 v(xc191.qb)=0
.ic v(xc192.q)=0 v(xc192.qb)=0
.ic v(xc193.q)=0 v(xc193.qb)=0
.ic v(xc194.q)=0 v(xc194.qb)=0
.ic v(xc195.q)=0 v(xc195.qb)=0
.ic v(xc196.q)=0 v(xc196.qb)=0
.ic v(xc197.q)=0 v(xc197.qb)=0
.ic v(xc198.q)=0 v(xc198.qb)=0
.ic v(xc199.q)=0 v(xc199.qb)=0
.ic v(xc200.q)=0 v(xc200.qb)=0
.ic v(xc201.q)=0 v(xc201.qb)=0
.ic v(xc202.q)=0 v(xc202.qb)=0
.ic v(xc203.q)=0 v(xc203.qb)=0
.ic v(xc204.q)=0 v(xc204.qb)=0
.ic v(xc205.q)=0 v(xc205.qb)=0
.ic v(xc206.q)=0 v(xc206.qb)=0
.ic v(xc207.q)=0 v(xc207.qb)=0
.ic v(xc208.q)=0 v(xc208.qb)=0
.ic v(xc209.q)=0 v(xc209.qb)=0
.ic v(xc210.q)=0 v(xc210.qb)=0
.ic v(xc211.q)=0 v(xc211.qb)=0
.ic v(xc212.q)=0 v(xc212.qb)=0
.ic v(xc213.q)=0 v(xc213.qb)=0
.ic v(xc214.q)=0 v(xc214.qb)=0
.ic v(xc215.q)=0 v(xc215.qb)=0
.ic v(xc216.q)=0 v(xc216.qb)=0
.ic v(xc217.q)=0 v(xc217.qb)=0
.ic v(xc218.q)=0 v(xc218.qb)=0
.ic v(xc219.q)=0 v(xc219.qb)=0
.ic v(xc220.q)=0 v(xc220.qb)=0
.ic v(xc221.q)=0 v(xc221.qb)=0
.ic v(xc222.q)=0 v(xc222.qb)=0
.ic v(xc223.q)=0 v(xc223.qb)=0
.ic v(xc224.q)=0 v(xc224.qb)=0
.ic v(xc225.q)=0 v(xc225.qb)=0
.ic v(xc226.q)=0 v(xc226.qb)=0
.ic v(xc227.q)=0 v(xc227.qb)=0
.ic v(xc228.q)=0 v(xc228.qb)=0
.ic v(xc229.q)=0 v(xc229.qb)=0
.ic v(xc230.q)=0 v(xc230.qb)=0
.ic v(xc231.q)=0 v(xc231.qb)=0
.ic v(xc232.q)=0 v(xc232.qb)=0
.ic v(xc233.q)=0 v(xc233.qb)=0
.ic v(xc234.q)=0 v(xc234.qb)=0
.ic v(xc235.q)=0 v(xc235.qb)=0
.ic v(xc236.q)=0 v(xc236.qb)=0
.ic v(xc237.q)=0 v(xc237.qb)=0
.ic v(xc238.q)=0 v(xc238.qb)=0
.ic v(xc239.q)=0 v(xc239.qb)=0
.ic v(xc240.q)=0 v(xc240.qb)=0
.ic v(xc241.q)=0 v(xc241.qb)=0
.ic v(xc242.q)=0 v(xc242.qb)=0
.ic v(xc243.q)=0 v(xc243.qb)=0
.ic v(xc244.q)=0 v(xc244.qb)=0
.ic v(xc245.q)=0 v(xc245.qb)=0
.ic v(xc246.q)=0 v(xc246.qb)=0
.ic v(xc247.q)=0 v(xc247.qb)=0
.ic v(xc248.q)=0 v(xc248.qb)=0
.ic v(xc249.q)=0 v(xc249.qb)=0
.ic v(xc250.q)=0 v(xc250.qb)=0
.ic v(xc251.q)=0 v(xc251.qb)=0
.ic v(xc252.q)=0 v(xc252.qb)=0
.ic v(xc253.q)=0 v(xc253.qb)=0
.ic v(xc254.q)=0 v(xc254.qb)=0
.ic v(xc255.q)=0 v(xc255.qb)=0

.control
set num_threads=1
let cells = 256
let tstop = 10n + tramp + 200n
let tearly = 10n + 0.25*tramp
let tempcount = 5
let states = vector(cells*tempcount)
let early_mv = vector(tempcount)
let completed = 0

* SAVES
save vdda
let i = 0
while i < cells
  set cell = "$&i"
  save xc{$cell}.q xc{$cell}.qb
  let i = i + 1
end

* RAMPS
* The mismatch draws are made once, when the netlist is read, so every temperature sees the same cells.
let k = 0
foreach celsius -40 -5 25 60 110
  option temp=$celsius
  set tstep = "$&tstop"
  tran 1n $tstep
  let last = length(time) - 1
  if time[last] > 0.999*tstop
    let const.completed = const.completed + 1
  end
  let split_sum = 0
  let i = 0
  while i < cells
    set cell = "$&i"
    meas tran qearly find v(xc{$cell}.q) at=$&tearly
    meas tran qbearly find v(xc{$cell}.qb) at=$&tearly
    let split_sum = split_sum + abs(qearly - qbearly)
    let index = k*cells + i
    let const.states[index] = v(xc{$cell}.q)[last] gt v(xc{$cell}.qb)[last]
    let i = i + 1
  end
  let const.early_mv[k] = 1000*split_sum/cells
  destroy
  let k = k + 1
end

* FIGURES
* The third block of states is the 25 C reference. A run that stopped prints no figures.
if completed < tempcount
  echo drift: a ramp stopped so there are no figures
  quit 1
end
let cold = 0
let hot = 0
let any = 0
let ones = 0
let i = 0
while i < cells
  let reference = states[2*cells + i]
  let ones = ones + reference
  let moved = 0
  let k = 0
  while k < tempcount
    let moved = moved + (states[k*cells + i] ne reference)
    let k = k + 1
  end
  let cold = cold + (states[i] ne reference)
  let hot = hot + (states[4*cells + i] ne reference)
  let any = any + (moved gt 0)
  let i = i + 1
end
let cold_pct = 100*cold/cells
let hot_pct = 100*hot/cells
let any_pct = 100*any/cells
let weight = ones/cells
echo drift: cold_pct $&cold_pct hot_pct $&hot_pct any_pct $&any_pct (cells $&cold $&hot $&any) weight $&weight
echo early_split_mv at -40 -5 25 60 110 C: $&early_mv
let i = 0
while i < cells
  let cold_state = states[i]
  let cool_state = states[cells + i]
  let room_state = states[2*cells + i]
  let warm_state = states[3*cells + i]
  let hot_state = states[4*cells + i]
  echo state $&i $&cold_state $&cool_state $&room_state $&warm_state $&hot_state
  let i = i + 1
end
.endc
.end
