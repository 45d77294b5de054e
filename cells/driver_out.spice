* driver_out (stub, replaced by the block design)
.subckt driver_out a vss
.ends
