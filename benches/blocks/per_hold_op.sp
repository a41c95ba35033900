Hold operating point of the macro
.include ../../circuits/puf_macro.sp
.include ../../circuits/puf_core.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* CORE NETLIST
* The extracted core names a storage node by its layout label (xr0c0_q) and the schematic by its
* instance (xr0c0.q). Set extracted to 0 for a run on the schematic.
.param extracted=1

* hold_op.inc holds the .control block and its line set num_threads=1.
.include hold_op.inc
.end
