Nutrex psrr: supply ripple in the output current at 1 MHz and at 10 Hz, code 32, outa at 0.65 V
.include ip/nutrex.spice

* supply with its ripple
Vsup vsup 0 dc {vdd} ac 1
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
save i(Voa) v(vdd)
op
let iop = i(Voa)
let iop_ua = iop*1e6
echo "iout_op_ua = $&iop_ua"
set iop = "$&iop"

* ripple in the output, relative to its dc current
ac dec 10 10 1meg
let psrr = -db((mag(i(Voa))/$iop)/mag(v(vdd)))
meas ac psrr_1mhz_db find psrr at=1e6
* 10 Hz already lies above the loop's dominant pole, so psrr_dc_db reads below the true dc value.
meas ac psrr_dc_db find psrr at=10
.endc
.end
