* tgate (stub, replaced by the block design)
.subckt tgate a vss
.ends
