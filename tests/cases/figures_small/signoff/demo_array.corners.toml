[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 4.5
temp = -40
