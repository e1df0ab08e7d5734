* leaf_amp, extracted by Magic
.subckt leaf_amp inp inn out vdd vss
X0 out inn tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 tail inp vdd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 tail net_1_5_2 vss sky130_fd_pr__res_high_po w=1 l=2
Cw0 out vss 1e-15
Cw1 vdd out 2e-15
Cw2 inp inn 5e-16
Cw3 out tail 3e-15
Cw4 inp vss 4e-16
Cw5 out net_1_5_2 2e-16
.ends leaf_amp
