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

.ends nutrex
