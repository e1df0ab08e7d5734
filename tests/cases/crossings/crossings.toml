kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration"

[[corner]]
name = "ss_res_low_hot"
process = "ss"
res = "low"
cap = "low"
vdd = 1.98
temp = 105

[[corner]]
name = "ff_res_high"
process = "ff"
res = "high"
cap = "high"
vdd = 1.8
temp = 27

[[spec]]
name = "function_corners"
figure = "function.iout_ua"
min = 7.5
max = 12.5
unit = "µA"

[[spec]]
name = "accuracy"
figure = "accuracy.iout_err_pct"
max = 4.0
unit = "%"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
