* nutrex_startup: removes the zero-current state while the sensed branch current is below half
.subckt nutrex_startup vdd vss vg vbn vcas

* sense copy of the branch current
* the copy runs through a cascode on vcas like the mirror's, so that a low vg with the cascodes
* still off reads as no current
XMPS1 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ sense finger 1 of 8
XMPS2 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 2 of 8
XMPS3 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 3 of 8
XMPS4 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 4 of 8
XMPS5 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 5 of 8
XMPS6 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 6 of 8
XMPS7 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 7 of 8
XMPS8 nsc vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 8 of 8
XMPSC ns vcas nsc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58   $ sense cascode, as the mirror's: no current while the cascodes are off

* weak sink, ten in series
* L = 18 um: at 20 um the kit's ss model fails its own Pclm check
XMNK1 ns vdd k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ weak sink, 1 of 10 in series: ~0.3 uA, half the sensed current
XMNK2 k1 vdd k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 2 of 10
XMNK3 k2 vdd k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 3 of 10
XMNK4 k3 vdd k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 4 of 10
XMNK5 k4 vdd k5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 5 of 10
XMNK6 k5 vdd k6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 6 of 10
XMNK7 k6 vdd k7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 7 of 10
XMNK8 k7 vdd k8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 8 of 10
XMNK9 k8 vdd k9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 9 of 10
XMNK10 k9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 10 of 10

* inverter and kick
XMIP st ns vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42     $ inverter: st = !ns
XMIN st ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42     $ inverter
XMNP vg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42     $ pulls vg low while armed; L = 1 um for low leakage
XMPI vbn ns vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ feeds the OTA bias while armed, ~1 uA
.ends nutrex_startup
