Nutrex gate-line capacitor: C(vg->vdd) of the cell against five typed plates, and C(vg->vss) (x1 and x2 nutrex_cvg)
.param vgate={vdd-1.1}

* cell: vg driven, the current into vdd sensed
Vg1 vg1 0 dc {vgate} ac 1
Vd1 vdd1 0 {vdd}
x1 vg1 vdd1 nutrex_cvg

* cell with vg and vdd driven together: only the capacitance to vss draws current
Vg2 vg2 0 dc {vgate} ac 1
Vd2 vdd2 0 dc {vdd} ac 1
x2 vg2 vdd2 nutrex_cvg

* the schematic's five plates
Vgr vgr 0 dc {vgate} ac 1
Vdr vddr 0 {vdd}
XC1 vgr vddr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2 vgr vddr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC3 vgr vddr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC4 vgr vddr sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC5 vgr vddr sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.control
save i(Vd1) i(Vg2) i(Vdr)
ac lin 1 1meg 1meg

* capacitances from the imaginary parts of the currents at 1 MHz
let omega = 2*pi*1e6
let c_cell = abs(imag(i(Vd1)))/omega
let c_plates = abs(imag(i(Vdr)))/omega
let c_vss = abs(imag(i(Vg2)))/omega
let cap_error = 100*abs(c_cell/c_plates - 1)
let cell_pf = 1e12*c_cell
let plates_pf = 1e12*c_plates
let vss_ff = 1e15*c_vss
echo "cell_pf = $&cell_pf"
echo "plates_pf = $&plates_pf"
echo "cap_error_pct = $&cap_error"
echo "vss_ff = $&vss_ff"
.endc
.end
