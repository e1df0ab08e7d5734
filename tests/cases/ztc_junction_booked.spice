* the schematic's ztc devices as an extraction may write them, one finger with drain and
* source swapped and the whole source node's area and perimeter booked on another
.subckt nutrex_ztc a b s sr
X0 a a s a sky130_fd_pr__nfet_01v8 ad=0.1392 pd=1.54 as=0.4176 ps=4.62 w=0.48 l=2
X1 s a a a sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.1392 ps=1.54 w=0.48 l=2
X2 a a s a sky130_fd_pr__nfet_01v8
+ ad=0.1392 pd=1.54 as=0 ps=0 w=0.48 l=2
X3 b sr sr b sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
Cw0 a s 1e-14
.ends nutrex_ztc
