* filter (stub, replaced by the block design)
.subckt filter a vss
.ends
