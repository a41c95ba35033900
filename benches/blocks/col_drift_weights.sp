Bitcell offset weights over temperature
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch

.param vdd=1.2
.param tramp=500n
.csparam tramp=tramp

* CELL WITH GATE OFFSETS
* puf_bitcell with its mismatch turned off and a source in series with the gate of the left pull-up,
* left pull-down and left access device. A gate offset stands for a threshold draw. Sizes must follow
* puf_bitcell.
.subckt offset_cell BL BLB WL VDDA VSS pullup=0 pulldown=0 access=0
xpl q gpl VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u mm_ok=0
vpl gpl qb {pullup}
xpr qb q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u mm_ok=0
xnl q gnl VSS VSS sg13_lv_nmos w=0.30u l=0.13u mm_ok=0
vnl gnl qb {pulldown}
xnr qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u mm_ok=0
cwire_q q VSS 0.2f
cwire_qb qb VSS 0.2f
xal BL gal q VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok=0
val gal WL {access}
xar BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.13u mm_ok=0
.ends

* SOLVER
.option method=trap chgtol=1e-18 trtol=3 klu rshunt=1e12

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vrail rail 0 pwl(0 0 10n 0 {10n+tramp} {vdd})
rrail rail vdda 10

* CELLS
* Every cell carries +5 mV on its left pull-up gate, which pulls q low. Cells 0 to 50 add -100 to 0 mV
* on the left pull-down gate in 2 mV steps, cells 51 to 91 add 0 to 200 mV on the left access gate in
* 5 mV steps. The offset at which the power-up value turns gives the weight of that device against
* the pull-up.
xc0 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-100m
xc1 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-98m
xc2 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-96m
xc3 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-94m
xc4 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-92m
xc5 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-90m
xc6 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-88m
xc7 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-86m
xc8 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-84m
xc9 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-82m
xc10 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-80m
xc11 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-78m
xc12 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-76m
xc13 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-74m
xc14 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-72m
xc15 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-70m
xc16 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-68m
xc17 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-66m
xc18 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-64m
xc19 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-62m
xc20 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-60m
xc21 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-58m
xc22 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-56m
xc23 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-54m
xc24 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-52m
xc25 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-50m
xc26 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-48m
xc27 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-46m
xc28 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-44m
xc29 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-42m
xc30 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-40m
xc31 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-38m
xc32 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-36m
xc33 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-34m
xc34 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-32m
xc35 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-30m
xc36 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-28m
xc37 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-26m
xc38 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-24m
xc39 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-22m
xc40 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-20m
xc41 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-18m
xc42 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-16m
xc43 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-14m
xc44 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-12m
xc45 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-10m
xc46 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-8m
xc47 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-6m
xc48 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-4m
xc49 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=-2m
xc50 vdd vdd vss vdda vss offset_cell pullup=5m pulldown=0m
xc51 vdd vdd vss vdda vss offset_cell pullup=5m access=0m
xc52 vdd vdd vss vdda vss offset_cell pullup=5m access=5m
xc53 vdd vdd vss vdda vss offset_cell pullup=5m access=10m
xc54 vdd vdd vss vdda vss offset_cell pullup=5m access=15m
xc55 vdd vdd vss vdda vss offset_cell pullup=5m access=20m
xc56 vdd vdd vss vdda vss offset_cell pullup=5m access=25m
xc57 vdd vdd vss vdda vss offset_cell pullup=5m access=30m
xc58 vdd vdd vss vdda vss offset_cell pullup=5m access=35m
xc59 vdd vdd vss vdda vss offset_cell pullup=5m access=40m
xc60 vdd vdd vss vdda vss offset_cell pullup=5m access=45m
xc61 vdd vdd vss vdda vss offset_cell pullup=5m access=50m
xc62 vdd vdd vss vdda vss offset_cell pullup=5m access=55m
xc63 vdd vdd vss vdda vss offset_cell pullup=5m access=60m
xc64 vdd vdd vss vdda vss offset_cell pullup=5m access=65m
xc65 vdd vdd vss vdda vss offset_cell pullup=5m access=70m
xc66 vdd vdd vss vdda vss offset_cell pullup=5m access=75m
xc67 vdd vdd vss vdda vss offset_cell pullup=5m access=80m
xc68 vdd vdd vss vdda vss offset_cell pullup=5m access=85m
xc69 vdd vdd vss vdda vss offset_cell pullup=5m access=90m
xc70 vdd vdd vss vdda vss offset_cell pullup=5m access=95m
xc71 vdd vdd vss vdda vss offset_cell pullup=5m access=100m
xc72 vdd vdd vss vdda vss offset_cell pullup=5m access=105m
xc73 vdd vdd vss vdda vss offset_cell pullup=5m access=110m
xc74 vdd vdd vss vdda vss offset_cell pullup=5m access=115m
xc75 vdd vdd vss vdda vss offset_cell pullup=5m access=120m
xc76 vdd vdd vss vdda vss offset_cell pullup=5m access=125m
xc77 vdd vdd vss vdda vss offset_cell pullup=5m access=130m
xc78 vdd vdd vss vdda vss offset_cell pullup=5m access=135m
xc79 vdd vdd vss vdda vss offset_cell pullup=5m access=140m
xc80 vdd vdd vss vdda vss offset_cell pullup=5m access=145m
xc81 vdd vdd vss vdda vss offset_cell pullup=5m access=150m
xc82 vdd vdd vss vdda vss offset_cell pullup=5m access=155m
xc83 vdd vdd vss vdda vss offset_cell pullup=5m access=160m
xc84 vdd vdd vss vdda vss offset_cell pullup=5m access=165m
xc85 vdd vdd vss vdda vss offset_cell pullup=5m access=170m
xc86 vdd vdd vss vdda vss offset_cell pullup=5m access=175m
xc87 vdd vdd vss vdda vss offset_cell pullup=5m access=180m
xc88 vdd vdd vss vdda vss offset_cell pullup=5m access=185m
xc89 vdd vdd vss vdda vss offset_cell pullup=5m access=190m
xc90 vdd vdd vss vdda vss offset_cell pullup=5m access=195m
xc91 vdd vdd vss vdda vss offset_cell pullup=5m access=200m

* START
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

.control
set num_threads=1
let tstop = 10n + tramp + 240n
set tstep = "$&tstop"
foreach celsius -40 -5 25 60 110
  option temp=$celsius
  tran 1n $tstep
  let last = length(time) - 1
  if time[last] < 0.999*tstop
    echo weights: the ramp at $celsius C stopped so there are no figures
    quit 1
  end

* TURNING POINTS
* A weight of 0 means that the value did not turn within the sweep (below 0.05 for the pull-down,
* below 0.025 for the access device).
  let pulldown_weight = 0
  let access_weight = 0
  let i = 1
  while i < 92
    set cell = "$&i"
    let previous = i - 1
    set before = "$&previous"
    let turned = (v(xc{$cell}.q)[last] gt v(xc{$cell}.qb)[last]) ne (v(xc{$before}.q)[last] gt v(xc{$before}.qb)[last])
    if turned > 0
      if i < 51
        if pulldown_weight eq 0
          let pulldown_weight = 5e-3/abs(-101e-3 + 2e-3*i)
        end
      end
      if i > 51
        if access_weight eq 0
          let access_weight = 5e-3/abs(5e-3*i - 257.5e-3)
        end
      end
    end
    let i = i + 1
  end
  echo weights: $celsius C pull-down $&pulldown_weight access $&access_weight of the pull-up
  destroy
end
.endc
.end
