Nutrex mirror ratio, reference branches at 0.69 V, outputs at 0.65 V
Vsup vdd 0 {vdd}

* gate line servo: branch a takes 5 uA, as in the core's loop
Iref a 0 5u
Vhold h 0 0.69
Eservo vg 0 a h 1e4

* cascode bias from a copy of the bias cell's diode at its 0.45 uA, so that vcas follows the corner
Icas vcas 0 0.45u
XMPC vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* branches and outputs
Vb b 0 0.69
Voa outa 0 0.65
Vob outb 0 0.65
Xdut vdd vg vcas sa sb a b outa outb nutrex_mirror

.control
op
let ia = 5e-6
let ib = i(Vb)
let ioa = i(Voa)
let iob = i(Vob)
let ratio = 130/49
let ratio_a = ioa/ia
let ratio_b = iob/ib
let err_a = 100*abs(ratio_a/ratio - 1)
let err_b = 100*abs(ratio_b/ratio - 1)
let ratio_err_pct = err_a
if err_b > err_a
  let ratio_err_pct = err_b
end
let va = v(a)
let vgate = v(vg)
let vcasc = v(vcas)
let ib_ua = 1e6*ib
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ib_ua = $&ib_ua"
echo "v_a = $&va"
echo "vg = $&vgate"
echo "vcas = $&vcasc"
.endc
.end
