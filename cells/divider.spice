* divider (stub, replaced by the block design)
.subckt divider a vss
.ends
