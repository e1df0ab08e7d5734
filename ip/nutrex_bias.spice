* nutrex_bias: ota bias vbn and cascode bias vcas, both from the branch current
.subckt nutrex_bias vdd vss vg vcas vbn

* copy of the branch current into the vbn diode
* the copy has no cascode: one on vcas closed a positive loop vbn -> vcas -> vbn that kept
* newton iterations from converging
XMPB1 vbn vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ copy of I_REF, mirror finger 1 of 6
XMPB2 vbn vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 2 of 6
XMPB3 vbn vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 3 of 6
XMPB4 vbn vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 4 of 6
XMPB5 vbn vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 5 of 6
XMPB6 vbn vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 6 of 6

* vbn diode
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58             $ vbn diode, W/L = 1/4: V_GS ~ 0.6 V at 0.45 uA

* vcas diode
* mpc is long and narrow so that its V_SG at 0.45 uA equals the mirror's V_SD plus the cascode's V_SG
XMNC vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58              $ mirrors MND: 0.45 uA into MPC
XMPC vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42         $ vcas diode, W/L = 1/24

* vcas bypass to vdd, top plate on vcas
* the cascodes' gates then follow the supply above the loop's crossover
XCV vcas vdd sky130_fd_pr__cap_mim_m3_1 w=45 l=45    $ ~4 pF
.ends nutrex_bias
