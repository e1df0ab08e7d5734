* a small macro with no trim0
.subckt sample vdd vss outa
R1 outa vss 1k
.ends
