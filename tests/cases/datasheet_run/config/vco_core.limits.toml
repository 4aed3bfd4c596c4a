kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 85

[[spec]]
name = "bank_span"
figure = "core.span_pct"
min = 40
unit = "%"
cell = "vco_core"
about = "frequency span from code 0 to code 15 relative to its mean, extracted core alone"
