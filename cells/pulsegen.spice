* pulsegen (stub, replaced by the block design)
.subckt pulsegen a vss
.ends
