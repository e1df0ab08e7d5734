* a small macro
.subckt sample vdd vss
+ outa trim0
R1 outa vss 1k
.ends
