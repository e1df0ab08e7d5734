Nutrex working point at code 32, outputs at 1.1 V
* Device probes (@m...) need `signoff sim ... --schematic` once the cells are extracted,
* since extraction renames the devices. i_branch_a_ua reads the same on both.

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
Voa qa 0 1.1
Roa outa qa 100
Vob qb 0 1.1
Rob outb qb 100

* top wiring, vss = 0, the mirror's a on a_mirror
Xztc a b 0 0 nutrex_ztc
Xrref b 0 0 nutrex_rref
Xota b a vg vbn vdd 0 nutrex_ota
Xmirror vdd vg vcas sa sb a_mirror b outa outb nutrex_mirror
Xtrim vdd 0 vg sa sb t0 t1 t2 t3 t4 t5 nutrex_trim
Xbias vdd 0 vg vcas vbn nutrex_bias
Xstart vdd 0 vg vbn vcas nutrex_startup
Xcvg vg vdd nutrex_cvg

* branch current into node a
Vprobe_a a_mirror a 0

.control
op

* core
let va = v(a)
let vb = v(b)
let i_branch_a = 1e6*i(Vprobe_a)
let id_ztc = 1e6*(@m.xztc.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xztc.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xztc.xm3.msky130_fd_pr__nfet_01v8[id])
let ij_ztc = 1e6*(@m.xztc.xm1.msky130_fd_pr__nfet_01v8[ibs] + @m.xztc.xm2.msky130_fd_pr__nfet_01v8[ibs] + @m.xztc.xm3.msky130_fd_pr__nfet_01v8[ibs])

* mirror
let vg = v(vg)
let vsg_mirror = v(vdd) - vg
let vsd_m1 = v(vdd) - v(sa)
let vdsat_m1 = @m.xmirror.xm1_0.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_ma = v(vdd) - v(xmirror.da)
let vsd_cas_a = v(xmirror.da) - v(outa)
let vdsat_cas_a = @m.xmirror.xmca_0.msky130_fd_pr__pfet_01v8[vdsat]

* bias, OTA and start-up
let vcas = v(vcas)
let vbn = v(vbn)
let vds_ota_tail = v(vdd) - v(xota.tail)
let ns_start = v(xstart.ns)
let st_start = v(xstart.st)
let i_start_pull_na = 1e9*@m.xstart.xmnp.msky130_fd_pr__nfet_01v8[id]
let i_start_sink_ua = 1e6*@m.xstart.xmnk1.msky130_fd_pr__nfet_01v8[id]
let i_start_sense_ua = 1e6*@m.xstart.xmpsc.msky130_fd_pr__pfet_01v8[id]
let idd_ua = -1e6*i(Vsup) - 1e6*(i(Voa) + i(Vob))

echo "v_a = $&va"
echo "v_b = $&vb"
echo "i_branch_a_ua = $&i_branch_a"
echo "id_ztc_ua = $&id_ztc"
echo "ij_ztc_ua = $&ij_ztc"
echo "vg = $&vg"
echo "vsg_mirror = $&vsg_mirror"
echo "vsd_m1 = $&vsd_m1"
echo "vdsat_m1 = $&vdsat_m1"
echo "vsd_ma = $&vsd_ma"
echo "vsd_cas_a = $&vsd_cas_a"
echo "vdsat_cas_a = $&vdsat_cas_a"
echo "vcas = $&vcas"
echo "vbn = $&vbn"
echo "vds_ota_tail = $&vds_ota_tail"
echo "ns_start = $&ns_start"
echo "st_start = $&st_start"
echo "i_start_pull_na = $&i_start_pull_na"
echo "i_start_sink_ua = $&i_start_sink_ua"
echo "i_start_sense_ua = $&i_start_sense_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
