* nutrex: top cell, wiring only
.subckt nutrex vdd vss outa outb trim0 trim1 trim2 trim3 trim4 trim5

* core
* s and sr meet vss only here, so that extraction books each body's source junction on its own
* devices
Xztc a b vss vss nutrex_ztc
Xrref b vss vss nutrex_rref
Xota b a vg vbn vdd vss nutrex_ota

* mirror and trim
Xmirror vdd vg vcas sa sb a b outa outb nutrex_mirror
Xtrim vdd vss vg sa sb trim0 trim1 trim2 trim3 trim4 trim5 nutrex_trim

* bias and start-up
Xbias vdd vss vg vcas vbn nutrex_bias
Xstart vdd vss vg vbn vcas nutrex_startup

* gate-line capacitor
Xcvg vg vdd nutrex_cvg

* estimated wire loads
Cw_vg vg vss 30f     $ met1 stubs over substrate to the ota, trim switches and start-up
Cw_vgd vg vdd 120f   $ 400 um of met2 over the pmos arrays' n-well
Cw_a a vss 20f       $ 60 um
Cw_b b vss 20f       $ 60 um
Cw_sa sa vss 30f     $ trim array rail
Cw_sb sb vss 30f     $ trim array rail
Cw_oa outa vss 50f   $ to the pin
Cw_ob outb vss 50f   $ to the pin
.ends nutrex
