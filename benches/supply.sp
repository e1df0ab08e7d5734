Nutrex supply current: average over 40-60 us after a 10 us supply ramp, outputs excluded, code 32
.include ip/nutrex.spice

* supply
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1

* trim pins, code 32
Vt0 p0 0 0
Vt1 p1 0 0
Vt2 p2 0 0
Vt3 p3 0 0
Vt4 p4 0 0
Vt5 p5 0 pwl(0 0 10u {vdd})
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
save i(Vsup) i(Voa) i(Vob)
* The current comes from a transient: an operating point could hide a core in a wrong state.
tran 20n 60u 0 20n
meas tran isup_avg avg i(Vsup) from=40u to=60u
meas tran ia_avg avg i(Voa) from=40u to=60u
meas tran ia_min min i(Voa) from=40u to=60u
meas tran ia_max max i(Voa) from=40u to=60u
meas tran ib_avg avg i(Vob) from=40u to=60u
let ia = ia_avg*1e6
let ialo = ia_min*1e6
let iahi = ia_max*1e6
let ib = ib_avg*1e6
let idd = -isup_avg*1e6 - ia - ib
echo "outa_avg_ua = $&ia"
echo "outa_min_ua = $&ialo"
echo "outa_max_ua = $&iahi"
echo "outb_avg_ua = $&ib"

* idd only while outa is within 7.5-12.5 uA
if ialo > 7.5
  if iahi < 12.5
    echo "idd_ua = $&idd"
  end
end
.endc
.end
