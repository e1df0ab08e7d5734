Nutrex output match: outa against outb on one mismatch sample, code 32, outputs at 0.65 V
.include ip/nutrex.spice

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* trim pins, code 32
Vt0 p0 0 0
Vt1 p1 0 0
Vt2 p2 0 0
Vt3 p3 0 0
Vt4 p4 0 0
Vt5 p5 0 {vdd}
Rt0 p0 t0 1k
Rt1 p1 t1 1k
Rt2 p2 t2 1k
Rt3 p3 t3 1k
Rt4 p4 t4 1k
Rt5 p5 t5 1k

* output compliance
Voa qa 0 0.65
Roa outa qa 100
Vob qb 0 0.65
Rob outb qb 100

Xdut vdd 0 outa outb t0 t1 t2 t3 t4 t5 nutrex
.control
save i(Voa) i(Vob)
op
let ia = i(Voa)*1e6
let ib = i(Vob)*1e6
let mm = 100*(ia - ib)/((ia + ib)/2)
echo "ia_ua = $&ia"
echo "ib_ua = $&ib"
echo "out_mismatch_pct = $&mm"
.endc
.end
