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

* weak sink, eleven in series
* L = 18 um: at 20 um the kit's ss model fails its own Pclm check
XMNK1 ns vdd k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ weak sink, 1 of 11 in series: ~0.29 uA at tt, inside the 0.3 uA static budget, about half the sensed current
XMNK2 k1 vdd k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 2 of 11
XMNK3 k2 vdd k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 3 of 11
XMNK4 k3 vdd k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 4 of 11
XMNK5 k4 vdd k5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 5 of 11
XMNK6 k5 vdd k6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 6 of 11
XMNK7 k6 vdd k7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 7 of 11
XMNK8 k7 vdd k8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 8 of 11
XMNK9 k8 vdd k9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 9 of 11
XMNK10 k9 vdd k10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 10 of 11
XMNK11 k10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ 11 of 11

* inverter and kick
* The kick pulls vcas as well as vg: with vcas left high, every PMOS opened at once when the
* cascodes turned on, at V_SG near vdd, and outa peaked at 4 to 7 times its final value.
XMIP st ns vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42     $ inverter: st = !ns
XMIN st ns vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42     $ inverter
XMNP vg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42     $ pulls vg low while armed; L = 4 um: 0.3-0.5 V/us on C_vg, so V_SG ends about 0.1 V past its release point, within 50 mV of its working value
XMNV vcas st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ pulls vcas low in the same kick, so the cascodes open as vg falls instead of all at once
XMPI vbn ns vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42    $ feeds the OTA bias while armed, ~1 uA
.ends nutrex_startup
