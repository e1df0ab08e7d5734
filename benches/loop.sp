Nutrex loop: loop gain of the reference loop, broken at the OTA output by a Tian probe, codes 0, 32 and 63
.param tb0=0 tb1=0 tb2=0 tb3=0 tb4=0 tb5=0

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
Voa qa 0 0.65
Roa outa qa 100
Vob qb 0 0.65
Rob outb qb 100

* top wiring, vss = 0, OTA output on x
Xztc a b 0 0 nutrex_ztc
Xrref b 0 0 nutrex_rref
Xota b a x vbn vdd 0 nutrex_ota
Xmirror vdd vg vcas sa sb a b outa outb nutrex_mirror
Xtrim vdd 0 vg sa sb t0 t1 t2 t3 t4 t5 nutrex_trim
Xbias vdd 0 vg vcas vbn nutrex_bias
Xstart vdd 0 vg vbn vcas nutrex_startup
Xcvg vg vdd nutrex_cvg
Cw_vg vg 0 30f
Cw_vgd vg vdd 120f
Cw_a a 0 20f
Cw_b b 0 20f
Cw_sa sa 0 30f
Cw_sb sb 0 30f
Cw_oa outa 0 50f
Cw_ob outb 0 50f

* Tian probe
* The + terminal of Vpr is at vg, where the loop signal enters, the orientation that
* nutrex.measure.tian_loop_gain expects.
Vpr vg x dc 0 ac 1
Ipr 0 vg dc 0 ac 0

* node b's admittance probe
Icb 0 b dc 0 ac 0

* The nodeset is only a first guess at the working point: it spares the op 2.8 s of gmin stepping.
.nodeset v(vg)={vdd-1.12} v(x)={vdd-1.12} v(a)=0.69 v(b)=0.69
.control
set wr_singlescale
save v(vg) v(b) i(Vpr) v(vdd) v(xota.tail)
foreach c 0 32 63

  * code bits
  let k = $c
  let bit = floor(k/32)
  alterparam tb5 = $&bit
  let k = k - 32*bit
  let bit = floor(k/16)
  alterparam tb4 = $&bit
  let k = k - 16*bit
  let bit = floor(k/8)
  alterparam tb3 = $&bit
  let k = k - 8*bit
  let bit = floor(k/4)
  alterparam tb2 = $&bit
  let k = k - 4*bit
  let bit = floor(k/2)
  alterparam tb1 = $&bit
  let k = k - 2*bit
  alterparam tb0 = $&k

  reset
  op
  let vdst = v(vdd) - v(xota.tail)
  echo "vds_ota_tail = $&vdst"

  * voltage injection
  alter Vpr acmag = 1
  alter Ipr acmag = 0
  ac dec 20 1 100meg
  wrdata loop_c{$c}_v.txt v(vg) i(Vpr)

  * gate-line capacitance at code 63
  * The probe is the only way from x to vg outside the loop's devices, so -i(Vpr)/v(vg) is the
  * admittance of the vg side. At 10 kHz it is a capacitance, nutrex_cvg included and the OTA's
  * output excluded.
  if $c = 63
    let cvg = -imag(i(Vpr)/v(vg))/(2*pi*frequency)*1e12
    meas ac cvg_c63_pf find cvg at=1e4
  end

  * current injection
  alter Vpr acmag = 0
  alter Ipr acmag = 1
  ac dec 20 1 100meg
  wrdata loop_c{$c}_i.txt v(vg) i(Vpr)
  alter Ipr acmag = 0

  * node b's pole at code 0
  * At 20 MHz the loop gain is far below one, so the admittance at b is the resistor's
  * conductance and C_b, and f_b is their ratio.
  if $c = 0
    alter Icb acmag = 1
    ac lin 3 19meg 21meg
    let yb = 1/v(b)
    let cb = imag(yb)/(2*pi*frequency)*1e12
    let fb = real(yb)/imag(yb)*frequency
    meas ac cb_c0_pf find cb at=20e6
    meas ac fb_c0_hz find fb at=20e6
    alter Icb acmag = 0
  end
end
.endc
.end
