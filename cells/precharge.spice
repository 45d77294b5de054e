* precharge (stub, replaced by the block design)
.subckt precharge a vss
.ends
