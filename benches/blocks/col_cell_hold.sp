Bitcell hold leakage at ff_hot against VSSA and the bit-line level
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include ../../circuits/puf_bitcell.sp

.param vdd=1.32
.param vssa=0.25
.param bitline=1.32
.temp 110

* CELL
* q holds 1 and qb holds 0; both bit lines sit at one level, as precharge leaves them in the hold.
vvdda vdda 0 {vdd}
vbl bl 0 {bitline}
vblb blb 0 {bitline}
vvssa vssa 0 {vssa}
vvss vss 0 0
xcell bl blb vss vdda vssa vss puf_bitcell
.nodeset v(xcell.q)={vdd} v(xcell.qb)={vssa}

.control
set num_threads=1
set numdgt=6

* The bit lines low (17 mV, where VDDP leaves them), at VSSA, and at VDD.
echo "vssa_v bitline_v vdda_na bl_na blb_na vssa_na q_v qb_v"
foreach vs 0.25 0.30 0.35 0.40 0.50 0.60
  foreach level 0.017 $vs 1.32
    alterparam vssa = $vs
    alterparam bitline = $level
    reset
    op

    * A cell that came out of the operating point at its metastable point must end the run.
    let split = v(xcell.q) - v(xcell.qb)
    if split < 0.5
      echo "cell lost its state at vssa $vs, bit lines $level"
      quit 1
    end
    let vdda_na = -1e9 * i(vvdda)
    let bl_na = -1e9 * i(vbl)
    let blb_na = -1e9 * i(vblb)
    let vssa_na = 1e9 * i(vvssa)
    let q_v = v(xcell.q)
    let qb_v = v(xcell.qb)
    echo "$vs $level $&vdda_na $&bl_na $&blb_na $&vssa_na $&q_v $&qb_v"
  end
end
.endc
.end
