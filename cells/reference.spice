* reference (stub, replaced by the block design)
.subckt reference a vss
.ends
