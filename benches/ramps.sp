Nutrex start-up against supply ramps: vdd 0 -> {vdd} in {tramp} from 0 V, outa against the .op of the same code, codes 0, 32, 63
.include ip/nutrex.spice

* gear integration, as the startup bench
.option method=gear
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0

* The ramp time tramp has no default here: it comes from `signoff sim ... --at tramp=...`.
* stop time and step from the ramp time
* 50 us after the ramp, as the startup bench; a largest step of a thousandth of the ramp keeps
* the 1 ms ramp to about 1,000 steps, and it is never below the startup bench's 20 ns
.csparam tramp_s={tramp}
.csparam tstop={tramp+50u}
.csparam tmax={max(20n, tramp/1000)}

* supply
Vsup vsup 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rsup vsup vdd 1

* trim pins, ramped with the supply
Vt0 p0 0 dc {tb0*vdd} pwl(0 0 {tramp} {tb0*vdd})
Vt1 p1 0 dc {tb1*vdd} pwl(0 0 {tramp} {tb1*vdd})
Vt2 p2 0 dc {tb2*vdd} pwl(0 0 {tramp} {tb2*vdd})
Vt3 p3 0 dc {tb3*vdd} pwl(0 0 {tramp} {tb3*vdd})
Vt4 p4 0 dc {tb4*vdd} pwl(0 0 {tramp} {tb4*vdd})
Vt5 p5 0 dc {tb5*vdd} pwl(0 0 {tramp} {tb5*vdd})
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
echo "$&tramp_s" > ramp.txt
* The reset between the .op and the transient keeps the transient from starting its Newton
* iterations at the .op's solution.

* code 0
reset
op
let iop = i(Voa)
echo "$&iop" > op_c0.txt
reset
tran $&tmax $&tstop 0 $&tmax
wrdata tran_c0.txt i(Voa)

* code 32
alterparam tb5 = 1
reset
op
let iop = i(Voa)
echo "$&iop" > op_c32.txt
reset
tran $&tmax $&tstop 0 $&tmax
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
tran $&tmax $&tstop 0 $&tmax
wrdata tran_c63.txt i(Voa)
.endc
.end
