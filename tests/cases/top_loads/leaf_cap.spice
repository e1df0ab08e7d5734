* leaf_cap, extracted by Magic
.subckt leaf_cap top bot
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 untied_substrate top 4e-15
Cw1 bot top 6e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends leaf_cap
