* leaf_bias, extracted by Magic
.subckt leaf_bias vdd vss vg vcas
X0 vdd vg vcas vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
Cw0 vcas vdd 1.5e-14
Cw1 vg vcas 8e-16
.ends leaf_bias
