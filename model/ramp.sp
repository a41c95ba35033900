Humvert model: transistor ramp of the extracted core and its mismatch draws
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLIES
* VDDA rises over 20 ns through 20 ohm, as the header does, and the sensitivity deck ramps its one
* cell the same way. The periphery rail is up from the start and VSSA sits behind an open footer.
vsupply vdd 0 {vdd}
vramp vdda_source 0 pwl(0 0 10n 0 30n {vdd})
rramp vdda_source vdda 20
rvssa vssa 0 5

* CONTROL PINS AT IDLE
* Precharge on, word lines, drivers and sense enable low, each through its driver's resistance.
rwl0 wl0 0 200
rwl1 wl1 0 200
rwl2 wl2 0 200
rwl3 wl3 0 200
rwl4 wl4 0 200
rwl5 wl5 0 200
rwl6 wl6 0 200
rwl7 wl7 0 200
rwl8 wl8 0 200
rwl9 wl9 0 200
rwl10 wl10 0 200
rwl11 wl11 0 200
rwl12 wl12 0 200
rwl13 wl13 0 200
rwl14 wl14 0 200
rwl15 wl15 0 200
rpch_n pch_n 0 200
rwen wen 0 200
rsae sae 0 200
rdt0 dt0 0 200
rdt1 dt1 0 200
rdt2 dt2 0 200
rdt3 dt3 0 200
rdt4 dt4 0 200
rdt5 dt5 0 200
rdt6 dt6 0 200
rdt7 dt7 0 200
rdt8 dt8 0 200
rdt9 dt9 0 200
rdt10 dt10 0 200
rdt11 dt11 0 200
rdt12 dt12 0 200
rdt13 dt13 0 200
rdt14 dt14 0 200
rdt15 dt15 0 200
rdc0 dc0 0 200
rdc1 dc1 0 200
rdc2 dc2 0 200
rdc3 dc3 0 200
rdc4 dc4 0 200
rdc5 dc5 0 200
rdc6 dc6 0 200
rdc7 dc7 0 200
rdc8 dc8 0 200
rdc9 dc9 0 200
rdc10 dc10 0 200
rdc11 dc11 0 200
rdc12 dc12 0 200
rdc13 dc13 0 200
rdc14 dc14 0 200
rdc15 dc15 0 200

* OUTPUT LOADS
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_n wen sae
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 dt15
+ dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7 dc8 dc9 dc10 dc11 dc12 dc13 dc14 dc15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ vdda vssa vdd 0
+ puf_core

* SOLVER
* The cells' charges lie far below the default chgtol, so the tight tolerance and trtol=1 let them
* set the step; KLU keeps the fill-in low.
.option method=trap chgtol=1e-18 trtol=1 klu

.control
set num_threads=1
set numdgt=10
set width=400

* DRAWS
* Every device's delvto, factuo, w and l as this netlist and seed drew them, for the model.
show all : delvto factuo w l > ramp_draws.txt

* SAVES
save v(vdda)
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    save xdut.xr{$rr}c{$cc}_q xdut.xr{$rr}c{$cc}_qb
    let c = c + 1
  end
  let r = r + 1
end

tran 0.1n 150n

* RUN END
let t_last = time[length(time)-1]
if t_last < 149.9e-9
  echo "run stopped at $&t_last s"
  quit 1
end

* STATES
* One line a cell, read by the model bench for agreement only.
meas tran vdda_end find v(vdda) at=150n
let ones = 0
let r = 0
while r < 16
  set rr = "$&r"
  let c = 0
  while c < 16
    set cc = "$&c"
    meas tran end_q find v(xdut.xr{$rr}c{$cc}_q) at=150n
    meas tran end_qb find v(xdut.xr{$rr}c{$cc}_qb) at=150n
    if abs(end_q - end_qb) < 0.5 * vdda_end
      echo "xr$rr c$cc unresolved at the end: q $&end_q qb $&end_qb"
      quit 1
    end
    let bit = end_q gt end_qb
    let ones = ones + bit
    echo "state $rr $cc $&bit"
    let c = c + 1
  end
  let r = r + 1
end
let hw = ones / 256
echo "ramp_hw = $&hw"
echo "vdda_end = $&vdda_end"
rusage all
.endc
.end
