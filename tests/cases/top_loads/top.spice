* nutrex, extracted by Magic
.subckt nutrex vdd vss outa outb trim0 trim1 trim2 trim3 trim4 trim5
X0 vg a xamp_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 xamp_tail b vdd vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 vdd vg vcas vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
X3 vg vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 xamp_tail net_40_2_7 vss sky130_fd_pr__res_high_po w=1 l=2
Cw0 vg untied_substrate 7e-15
Cw1 vdd vg 7.5e-15
Cw2 b a 8e-16
Cw3 vg xamp_tail 2.5e-15
Cw4 vss b 4e-16
Cw5 trim3 vg 1.25e-15
Cw6 a outa 2e-16
Cw7 xamp_tail vss 1e-15
Cw8 vcas vdd 1.5e-14
Cw9 vcas vg 1.8e-15
Cw10 vg net_40_2_7 3e-16
Rsubstrate untied_substrate 0 1m
.ends nutrex
