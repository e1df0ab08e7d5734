* nutrex_ota: two-stage miller ota, out in phase with inp
.subckt nutrex_ota inp inn out vbn vdd vss

* pmos bias vbp from vbn
XMB0 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58              $ same W/L as the vbn diode: 0.45 uA
XMB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ bias unit diode, weak inversion

* tail, two units
* the slew rate 1 uA / Cc must pass the 0.2 V/us of the supply ramp, or the gate line lags it
XMT1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ V_DSsat ~0.1 V
XMT2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ unit 2

* input pair, n-well on tail
* moderate inversion: half the gm per ampere of a weak-inversion pair, so twice the slew rate at
* the same gbw; its V_GS leaves the tail 0.16 V at ss_cold
XM1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58        $ 64 um2: sigma(Vos) 1.4 mV, small gate load on b
XM2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58        $ matched to XM1

* nmos mirror load
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 as=11.6 ad=11.6 ps=80.58 pd=80.58                $ current density of XM6, 160 um2 for matching
XM4 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=1 as=11.6 ad=11.6 ps=80.58 pd=80.58                $ matched to XM3

* second stage, seven load units
XM6 out d2 vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=1 as=23.2 ad=23.2 ps=160.58 pd=160.58          $ weak inversion at 3.2 uA: gm2 ~ 90 uS
XM5A out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ load unit 1 of 7
XM5B out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 2 of 7
XM5C out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 3 of 7
XM5D out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 4 of 7
XM5E out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 5 of 7
XM5F out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 6 of 7
XM5G out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 7 of 7

* miller capacitor and nulling resistor
XRZ d2 nz vss sky130_fd_pr__res_high_po w=1 l=120                                                       $ ~39 kOhm: left-half-plane zero near 1 MHz
XCC nz out sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                                          $ ~5 pF: pm 60 deg at ss_cold, code 63
.ends nutrex_ota
