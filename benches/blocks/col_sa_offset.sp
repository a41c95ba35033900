Sense amplifier offset and resolution
.include ../../circuits/puf_sa.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.param below=0.05
.param split=0
.param qstart=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* BIT LINES
* Each line is fed through 100 kohm, so it floats on its wire load while the latch fires and takes its own kick-back.
vbl vdd blsrc {below-split/2}
vblb vdd blbsrc {below+split/2}
rbl blsrc bl 100k
rblb blbsrc blb 100k
cbl bl vss 35f
cblb blb vss 35f

* SENSE ENABLE
vsae saesrc vss pwl(0 0 1n 0 1.1n {vdd})
rsae saesrc saein 200
xbsae sae saein vdd vss sg13g2_buf_4

* AMPLIFIER AND LOAD
xsa bl blb sae q qb vdd vss puf_sa
xload qout q vdd vss sg13g2_buf_1
cout qout vss 2f

.ic v(q)={vdd*qstart} v(qb)={vdd*(1-qstart)}

.control
set num_threads=1

* BISECTION ON THE INPUT SPLIT
let low = -0.1
let high = 0.1
let step = 0
while step < 14
  let middle = (low + high)/2
  alterparam split = $&middle
  reset
  tran 5p 3n
  let last = length(v(q)) - 1
  if v(q)[last] > v(qb)[last]
    let high = middle
  else
    let low = middle
  end
  destroy
  let step = step + 1
end
let offset_mv = 1000*(low + high)/2
echo offset_mv = $&offset_mv

* RESOLUTION OF 100 MV, BOTH SIGNS
alterparam split = 0.1
alterparam qstart = 0
reset
tran 5p 3n
let half = v(vdd)[0]/2
meas tran sae_at when v(sae)=$&half rise=1
meas tran q_at when v(q)=$&half rise=1
meas tran bl_before find v(bl) at=1n
meas tran bl_lowest min v(bl) from=1n to=3n
let delay_1_ns = 1e9*(q_at - sae_at)
let kickback_mv = 1000*(bl_before - bl_lowest)
echo delay_1_ns = $&delay_1_ns
echo kickback_mv = $&kickback_mv

alterparam split = -0.1
alterparam qstart = 1
reset
tran 5p 3n
let half = v(vdd)[0]/2
meas tran sae_at when v(sae)=$&half rise=1
meas tran q_at when v(q)=$&half fall=1
let delay_0_ns = 1e9*(q_at - sae_at)
echo delay_0_ns = $&delay_0_ns

.endc
.end
