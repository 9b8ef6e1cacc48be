# Results table test: two corners of a made-up bench
kind = "analog"
kit = "sky130"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = -40
