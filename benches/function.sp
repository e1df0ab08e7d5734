Nutrex function: untrimmed output currents at codes 32, 0 and 63, outputs at 0.2 and 1.1 V
.include ip/nutrex.spice
.param vo=0.2 tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=1

* supply
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* trim pins
Vt0 p0 0 {tb0*vdd}
Vt1 p1 0 {tb1*vdd}
Vt2 p2 0 {tb2*vdd}
Vt3 p3 0 {tb3*vdd}
Vt4 p4 0 {tb4*vdd}
Vt5 p5 0 {tb5*vdd}
Rt0 p0 t0 1k
Rt1 p1 t1 1k
Rt2 p2 t2 1k
Rt3 p3 t3 1k
Rt4 p4 t4 1k
Rt5 p5 t5 1k

* output compliance
Voa qa 0 {vo}
Roa outa qa 100
Vob qb 0 {vo}
Rob outb qb 100

Xdut vdd 0 outa outb t0 t1 t2 t3 t4 t5 nutrex
.control
save i(Voa) i(Vob)

* code 32
foreach v 0.2 1.1
  alterparam vo = $v
  reset
  op
  let ia = i(Voa)*1e6
  let ib = i(Vob)*1e6
  echo "iout_ua = $&ia"
  echo "iout_ua = $&ib"
end

* code 0
alterparam tb5 = 0
foreach v 0.2 1.1
  alterparam vo = $v
  reset
  op
  let ia = i(Voa)*1e6
  echo "iout_c0_ua = $&ia"
end

* code 63
alterparam tb0 = 1
alterparam tb1 = 1
alterparam tb2 = 1
alterparam tb3 = 1
alterparam tb4 = 1
alterparam tb5 = 1
foreach v 0.2 1.1
  alterparam vo = $v
  reset
  op
  let ia = i(Voa)*1e6
  echo "iout_c63_ua = $&ia"
end
.endc
.end
