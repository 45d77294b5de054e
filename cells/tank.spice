* tank (stub, replaced by the block design)
.subckt tank a vss
.ends
