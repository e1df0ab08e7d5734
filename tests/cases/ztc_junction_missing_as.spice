* one finger without its source area
.subckt nutrex_ztc a b s sr
X0 a a s a sky130_fd_pr__nfet_01v8 ad=0.1392 pd=1.54 as=0.1392 ps=1.54 w=0.48 l=2
X1 a a s a sky130_fd_pr__nfet_01v8 ad=0.1392 pd=1.54 ps=1.54 w=0.48 l=2
X2 a a s a sky130_fd_pr__nfet_01v8 ad=0.1392 pd=1.54 as=0.1392 ps=1.54 w=0.48 l=2
X3 b sr sr b sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
.ends nutrex_ztc
