Nutrex start-up block bench: leakage drawn from vg and vbn, and from vcas, once released, and the sense threshold (x1 nutrex_startup)
.param ifinger={5u/65}
Vsup vdd 0 {vdd}

* working gate line: one mirror finger as a diode at its share of the code-32 reference branch
* (5 uA over 49 + 16 fingers)
Iref vw 0 {ifinger}
XMR vw vw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* working vbn and vcas: the bias block's diodes at its six-finger copy
Ibn vdd vbw {6*ifinger}
XMND vbw vbw 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
Icas vcw 0 {6*ifinger}
XMPC vcw vcw vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* vg, vbn and vcas held at their working voltages through ammeters
* Vlift raises vg for the threshold sweep.
Eg vgx 0 vw 0 1
Vlift vgx vgh 0
Vmg vgh vg 0
Eb vbh 0 vbw 0 1
Vmb vbh vbn 0
Vmc vcw vcas 0

* drawn cell
Xdut vdd 0 vg vbn vcas nutrex_startup

* one sense finger on the same vg, its drain at half the supply, near where the cascode holds
* the sense drains
XMQ q vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Vq q 0 {vdd/2}

.control
save vdd vg vw i(Vmg) i(Vmb) i(Vmc) i(Vq) xdut.st xdut.ns
op
let st_v = v(xdut.st)
let ns_v = v(xdut.ns)
let leak_vg_na = 1e9*abs(i(Vmg))
let leak_vbn_na = 1e9*abs(i(Vmb))
let leak_na = leak_vg_na + leak_vbn_na
let leak_vcas_na = 1e9*abs(i(Vmc))
echo "st_v = $&st_v"
echo "ns_v = $&ns_v"
echo "leak_vg_na = $&leak_vg_na"
echo "leak_vbn_na = $&leak_vbn_na"
echo "leak_na = $&leak_na"
echo "leak_vcas_na = $&leak_vcas_na"

* threshold: vg raised until st rises through half the supply
dc Vlift 0 -0.6 -1m
let half = 0.5*v(vdd)
let st_rel = v(xdut.st) - half
let i_finger = i(Vq)
meas dc i_working find i_finger at=0
meas dc i_switch find i_finger when st_rel=0 cross=1
meas dc vg_switch find v(vg) when st_rel=0 cross=1
meas dc vg_working find v(vg) at=0
let threshold_fraction = i_switch/i_working
let switch_lift_mv = 1e3*(vg_switch - vg_working)
echo "threshold_fraction = $&threshold_fraction"
echo "vg_switch_v = $&vg_switch"
echo "switch_lift_mv = $&switch_lift_mv"
.endc
.end
