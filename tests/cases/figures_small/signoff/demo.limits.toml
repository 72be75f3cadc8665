# Small limits file for the tests of the datasheet table
kind = "models"
kit = "sky130"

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

[[spec]]
name = "inl"
figure = "dc.inl_lsb"
max = 0.4
unit = "LSB"

[[spec]]
name = "stability"
figure = "loop.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "dnl_mismatch"
figure = "dc.dnl_lsb"
max = 0.75
unit = "LSB"
samples = 3
corners = ["tt"]

[[spec]]
name = "inl_mismatch"
figure = "dc.inl_lsb"
max = 1
unit = "LSB"
samples = 3
corners = ["tt"]
stretch = true

[[spec]]
name = "model_agreement"
figure = "model.inl_agree_lsb"
max = 0.15
unit = "LSB"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
