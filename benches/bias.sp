Nutrex bias block bench: vbn and vcas of the drawn cell against its schematic's devices typed here, at the working gate line (x1 nutrex_bias)
.param ifinger={5u/65}
Vsup vdd 0 {vdd}

* gate line: one mirror finger as a diode at its share of the code-32 reference branch
* (5 uA over 49 + 16 fingers)
Iref vg 0 {ifinger}
XMR vg vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* drawn cell
Xdut vdd 0 vg vcas vbn nutrex_bias

* the schematic's devices
XMPB1 vbn_s vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPB2 vbn_s vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPB3 vbn_s vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPB4 vbn_s vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPB5 vbn_s vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPB6 vbn_s vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMND vbn_s vbn_s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNC vcas_s vbn_s 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPC vcas_s vcas_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* headroom of reference branch a: its cascode (one 4/0.5 finger) at 5 uA with its gate on the
* cell's vcas; the mirror's fingers see vdd less the cascode's source
Ibranch vdd m 5u
XMCA a vcas m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
Va a 0 0.69

.control
save vg vbn vcas vbn_s vcas_s m vdd
op
let vbn_v = v(vbn)
let vcas_v = v(vcas)
let vbn_err_pct = 100*abs(v(vbn)/v(vbn_s) - 1)
let vcas_err_pct = 100*abs(v(vcas)/v(vcas_s) - 1)
let v_error_pct = vbn_err_pct
if vcas_err_pct > vbn_err_pct
  let v_error_pct = vcas_err_pct
end
let vg_v = v(vg)
let mirror_vsd_v = v(vdd) - v(m)
echo "vg_v = $&vg_v"
echo "vbn_v = $&vbn_v"
echo "vcas_v = $&vcas_v"
echo "vbn_err_pct = $&vbn_err_pct"
echo "vcas_err_pct = $&vcas_err_pct"
echo "v_error_pct = $&v_error_pct"
echo "mirror_vsd_v = $&mirror_vsd_v"
.endc
.end
