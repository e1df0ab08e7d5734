* nutrex_ota: one-stage folded cascode, out in phase with inp
* The output is the gate line itself: its capacitance to vdd is the loop's dominant pole, so
* the stage has no compensation capacitor.
.subckt nutrex_ota inp inn out vbn vdd vss

* pmos bias vbp from vbn
XMB0 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58              $ same W/L as the vbn diode: 0.45 uA
XMB1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ bias unit diode, weak inversion

* tail, six units
XMT1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ 0.42-0.55 uA a unit, V_DSsat ~0.1 V
XMT2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ unit 2
XMT3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ unit 3
XMT4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ unit 4
XMT5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ unit 5
XMT6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58      $ unit 6

* input pair, n-well on tail
* each side is two halves, drawn ABBA, so that a gradient across the pair cancels
XM1A fo inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58       $ 64 um2 a side for matching; W/L 16 a side keeps gm/ID ~14 at ff_hot, for f_u there
XM1B fo inn tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58       $ second half of XM1
XM2A fd inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58       $ matched to XM1A
XM2B fd inp tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58       $ second half of XM2

* folding sinks, four vbn units a side
XMS1A fo vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ vbn unit's W/L at twice L for r_out: 4 x 0.58 uA, half tail plus 0.7-1.1 uA
XMS1B fo vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ 2 of 4
XMS1C fo vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ 3 of 4
XMS1D fo vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ 4 of 4
XMS2A fd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ matched to XMS1A
XMS2B fd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ 2 of 4
XMS2C fd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ 3 of 4
XMS2D fd vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58              $ 4 of 4

* nmos cascodes
XMN1 out vbnc fo vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58             $ weak inversion, 0.7-1.1 uA: low V_GS leaves the sinks their V_DS; L = 2 um for A0 at ss_cold
XMN2 cd vbnc fd vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58              $ matched to XMN1

* cascoded pmos mirror load, gates on the diode side's cascode drain
XML1 pd cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58          $ 0.7-1.1 uA; L = 8 um for r_out, A0 70 dB at ss_cold
XML2 po cd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=1 as=4.64 ad=4.64 ps=32.58 pd=32.58          $ matched to XML1
XMP1 cd vbpc pd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58        $ weak inversion for a small V_SG; L = 2 um for A0 at ss_cold
XMP2 out vbpc po vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 as=9.28 ad=9.28 ps=64.58 pd=64.58       $ matched to XMP1

* nmos cascode bias vbnc
XMBN0 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58      $ half a tail unit, 0.24 uA
XMBN1 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42         $ W/L 1/38: vbnc 0.81-0.86 V, so the sinks keep 0.18-0.28 V

* pmos cascode bias vbpc
XMBP0 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58            $ half a vbn unit, 0.24 uA
XMBP1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58       $ 1/16 of the load's W/L: the loads keep 0.19-0.30 V
.ends nutrex_ota
