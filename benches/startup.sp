Nutrex start-up: 10 us supply ramp from 0 V, outa against the .op of the same code, codes 0, 32, 63
.include ip/nutrex.spice

* Gear integration: trapezoidal integration rings from step to step on outa, 0.06 uA peak to
* peak at ss_cold with the same mean, enough to cross the 1 % band after outa has settled.
.option method=gear
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0

* Each source holds a dc value for the .op and a ramp for the transient, which starts at 0 V.
* supply
Vsup vsup 0 dc {vdd} pwl(0 0 10u {vdd})
Rsup vsup vdd 1

* trim pins, ramped with the supply
Vt0 p0 0 dc {tb0*vdd} pwl(0 0 10u {tb0*vdd})
Vt1 p1 0 dc {tb1*vdd} pwl(0 0 10u {tb1*vdd})
Vt2 p2 0 dc {tb2*vdd} pwl(0 0 10u {tb2*vdd})
Vt3 p3 0 dc {tb3*vdd} pwl(0 0 10u {tb3*vdd})
Vt4 p4 0 dc {tb4*vdd} pwl(0 0 10u {tb4*vdd})
Vt5 p5 0 dc {tb5*vdd} pwl(0 0 10u {tb5*vdd})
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
save i(Voa)
* The reset between the .op and the transient keeps the transient from starting its Newton
* iterations at the .op's solution.

* code 0
reset
op
let iop = i(Voa)
echo "$&iop" > op_c0.txt
reset
tran 20n 60u 0 20n
wrdata tran_c0.txt i(Voa)

* code 32
alterparam tb5 = 1
reset
op
let iop = i(Voa)
echo "$&iop" > op_c32.txt
reset
tran 20n 60u 0 20n
wrdata tran_c32.txt i(Voa)

* code 63
alterparam tb0 = 1
alterparam tb1 = 1
alterparam tb2 = 1
alterparam tb3 = 1
alterparam tb4 = 1
reset
op
let iop = i(Voa)
echo "$&iop" > op_c63.txt
reset
tran 20n 60u 0 20n
wrdata tran_c63.txt i(Voa)
.endc
.end
