* comparator (stub, replaced by the block design)
.subckt comparator a vss
.ends
