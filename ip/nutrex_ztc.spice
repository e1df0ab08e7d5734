* nutrex_ztc: forward-body-biased ZTC device and its partial replica junction
.subckt nutrex_ztc a b s sr

* ztc device, gate = drain = body on a, deep n-well tied to a
* three fingers give W/L = 0.72, 1.56 times the eq. (4) value, so that V(a) sits near 0.63 V
* where the source junction is 7 % of the branch at 27 C (design/ztc_sizing.py)
XM1 a a s a sky130_fd_pr__nfet_01v8 w=0.48 l=2 nf=1 as=0.1392 ad=0.1392 ps=1.54 pd=1.54   $ own source strip, 0.29 um
XM2 a a s a sky130_fd_pr__nfet_01v8 w=0.48 l=2 nf=1 as=0.1392 ad=0.1392 ps=1.54 pd=1.54   $ finger 2
XM3 a a s a sky130_fd_pr__nfet_01v8 w=0.48 l=2 nf=1 as=0.1392 ad=0.1392 ps=1.54 pd=1.54   $ finger 3

* replica junction, drain = body on b, gate = source on sr, deep n-well tied to b
* only its source junction conducts, k = 0.31 of the ztc device's, near 1/(g_m R) = 0.14 plus
* the share that cancels the junction's curvature over -40..105 C (design/ztc_sizing.py)
XR1 b sr sr b sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42   $ same strip and L as the ztc fingers

* no ps2dn diode: magic extracts none from a drawn deep n-well, and its reverse leakage at
* 105 C is below 1 nA
.ends nutrex_ztc
