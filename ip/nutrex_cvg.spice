* nutrex_cvg: gate-line capacitor to vdd, the loop's dominant pole
.subckt nutrex_cvg vg vdd

* five plates, top plate on vg
* 25 pF holds vg to vdd above the loop's crossover: with the gates' 10 pF the gate line then
* carries 1/400 of the ripple as V_SG while its capacitance to vss stays under 85 fF
XC1 vg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 pF, plate 1 of 5
XC2 vg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 2 of 5
XC3 vg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 3 of 5
XC4 vg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 4 of 5
XC5 vg vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50    $ 5 of 5
.ends nutrex_cvg
