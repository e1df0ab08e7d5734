Nutrex ZTC block bench: drawn device and replica against the schematic's junctions (x1 nutrex_ztc)
.param va=0.63

* cell: a and b at the working point, sources on ground
Va a 0 {va}
Vb b 0 {va}
x1 a b 0 0 nutrex_ztc

* the schematic's four devices with their as and ps
Var ar 0 {va}
Vbr br 0 {va}
XM1 ar ar 0 ar sky130_fd_pr__nfet_01v8 w=0.48 l=2 nf=1 as=0.1392 ad=0.1392 ps=1.54 pd=1.54
XM2 ar ar 0 ar sky130_fd_pr__nfet_01v8 w=0.48 l=2 nf=1 as=0.1392 ad=0.1392 ps=1.54 pd=1.54
XM3 ar ar 0 ar sky130_fd_pr__nfet_01v8 w=0.48 l=2 nf=1 as=0.1392 ad=0.1392 ps=1.54 pd=1.54
XR1 br 0 0 br sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.control
save i(Va) i(Vb) i(Var) i(Vbr)
dc temp -40 105 1
let ia = -i(Va)
let ib = -i(Vb)
let error_a = 100*abs(ia/(-i(Var)) - 1)
let error_b = 100*abs(ib/(-i(Vbr)) - 1)
meas dc ia_m40 find ia at=-40
meas dc ia_27 find ia at=27
meas dc ia_105 find ia at=105
meas dc ib_m40 find ib at=-40
meas dc ib_27 find ib at=27
meas dc ib_105 find ib at=105
meas dc error_a_m40 find error_a at=-40
meas dc error_a_27 find error_a at=27
meas dc error_a_105 find error_a at=105
meas dc error_b_m40 find error_b at=-40
meas dc error_b_27 find error_b at=27
meas dc error_b_105 find error_b at=105
let worst = max(max(max(error_a_m40, error_a_27), max(error_a_105, error_b_m40)), max(error_b_27, error_b_105))
let i_a_ua = ia_27*1e6
let i_b_ua = ib_27*1e6
let i_a_m40_ua = ia_m40*1e6
let i_b_m40_ua = ib_m40*1e6
let i_a_105_ua = ia_105*1e6
let i_b_105_ua = ib_105*1e6
echo "i_a_ua = $&i_a_ua"
echo "i_b_ua = $&i_b_ua"
echo "i_a_m40_ua = $&i_a_m40_ua"
echo "i_b_m40_ua = $&i_b_m40_ua"
echo "i_a_105_ua = $&i_a_105_ua"
echo "i_b_105_ua = $&i_b_105_ua"
echo "current_error_pct = $&worst"
.endc
.end
