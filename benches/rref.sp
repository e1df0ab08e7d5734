Nutrex reference resistor block bench: drawn cell against one kit segment times the count (x1 nutrex_rref)
.param segments=129 vcell=0.6
.csparam segments={segments}

* cell between p and n, body on ground
Vp p 0 {vcell}
x1 p 0 0 nutrex_rref

* one schematic segment at the same voltage per segment
Vq q 0 {vcell/segments}
XRS q 0 0 sky130_fd_pr__res_high_po w=1 l=2

.control
save p q i(Vp) i(Vq)
dc temp -40 105 1
let rcell = -v(p)/i(Vp)
let rreference = -segments*v(q)/i(Vq)
let error = 100*abs(rcell/rreference - 1)
meas dc rcell_m40 find rcell at=-40
meas dc rcell_27 find rcell at=27
meas dc rcell_105 find rcell at=105
meas dc rreference_m40 find rreference at=-40
meas dc rreference_27 find rreference at=27
meas dc rreference_105 find rreference at=105
meas dc error_m40 find error at=-40
meas dc error_27 find error at=27
meas dc error_105 find error at=105
let worst = max(max(error_m40, error_27), error_105)
let r_cell_m40_kohm = rcell_m40/1e3
let r_cell_27_kohm = rcell_27/1e3
let r_cell_105_kohm = rcell_105/1e3
let r_reference_m40_kohm = rreference_m40/1e3
let r_reference_27_kohm = rreference_27/1e3
let r_reference_105_kohm = rreference_105/1e3
echo "r_cell_m40_kohm = $&r_cell_m40_kohm"
echo "r_cell_27_kohm = $&r_cell_27_kohm"
echo "r_cell_105_kohm = $&r_cell_105_kohm"
echo "r_reference_m40_kohm = $&r_reference_m40_kohm"
echo "r_reference_27_kohm = $&r_reference_27_kohm"
echo "r_reference_105_kohm = $&r_reference_105_kohm"
echo "r_error_pct = $&worst"
.endc
.end
