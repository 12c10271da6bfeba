* sheet test fixture: an input whose hash the report holds
.subckt ppn10t q qb
.ends
