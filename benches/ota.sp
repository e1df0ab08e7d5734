Nutrex OTA block bench: open-loop gain, transconductance, GBW and the phase margin with the loop's beta = 4 (x1 nutrex_ota)
.param vcm=0.75 vbelow=1.0 ibn=0.5u

* supply, the OTA's own current in Vidd
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vidd vdd vddo 0

* vbn as nutrex_bias makes it
Ibn vdd vbn {ibn}
XMND vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* inputs
Vcm cm 0 {vcm} ac 1
Rinp cm inp 10k
Rinn fbn inn 10k

* A dc-only feedback (1 GOhm into 1 F, then a level shift into inn) holds out at vdd - vbelow
* and leaves the loop open above 1e-9 Hz.
Rfb out fbf 1g
Cfb fbf 0 1
Vsh fbf fbn {vdd - vbelow - vcm}
Cinn inn 0 1

* gate-line load, nutrex_cvg and the gates
CL out vdd 25p

* The 1 F capacitor shorts out to vdd at ac once altered, leaving the dc feedback as it is, so
* the current in Vgm gives the transconductance.
Cgm out gm 1f
Vgm gm vdd 0
x1 inp inn out vbn vddo 0 nutrex_ota
.control
save out inp inn vddo x1.tail i(Vidd) i(Vgm)
op
let idd = i(Vidd)*1e6
let vdst = v(vddo) - v(x1.tail)
let vout = v(out)
let vos = (v(inn) - v(inp))*1e3
echo "idd_ua = $&idd"
echo "vds_tail = $&vdst"
echo "out_dc = $&vout"
echo "vos_mv = $&vos"
ac dec 20 0.01 1g
let a = v(out)/(v(inp) - v(inn))
let adb = db(a)
let aph = 180*cph(a)/pi

* loop gain with beta = 4 and the node-b pole at 2 MHz
let tl = a*4/(1 + j(frequency/2e6))
let tdb = db(tl)
let tph = 180*cph(tl)/pi
meas ac a0_db find adb at=0.01
meas ac a0_ph_deg find aph at=0.01
meas ac gbw_hz when adb=0 fall=1
meas ac fc_beta4_hz when tdb=0 fall=1
meas ac ph_beta4_deg find tph at=fc_beta4_hz
let pm = 180 + ph_beta4_deg
echo "pm_beta4_deg = $&pm"

* transconductance, output shorted to vdd
alter Cgm c = 1
ac lin 1 100 100
let gm_us = 1e6*mag(i(Vgm)/(v(inp) - v(inn)))
echo "gm_us = $&gm_us"
.endc
.end
