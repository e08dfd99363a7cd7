kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 85
