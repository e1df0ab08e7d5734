* nutrex: top cell, wiring only
.subckt nutrex vdd vss outa outb trim0 trim1 trim2 trim3 trim4 trim5

* core
Xamp b a vg vdd vss leaf_amp
Xbias vdd vss vg vcas leaf_bias

* gate-line capacitor
Xcap vg vdd leaf_cap
.ends nutrex
