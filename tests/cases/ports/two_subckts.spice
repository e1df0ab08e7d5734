* a small macro defined twice
.subckt sample vdd vss outa trim0
.ends
.subckt sample vdd vss outa trim0
.ends
