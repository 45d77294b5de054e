* driver_pre (stub, replaced by the block design)
.subckt driver_pre a vss
.ends
