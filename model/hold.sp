Humvert model: hold point of the macro, VDDA - VSSA for the NBTI voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include circuits/puf_macro.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The same 20 ms hold as per_hold_op, on the sign-off netlist's extracted core.
.param extracted=1
.include benches/blocks/hold_op.inc
.end
