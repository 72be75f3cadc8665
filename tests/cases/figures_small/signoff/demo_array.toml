include = "signoff/demo_array.corners.toml"
kind = "analog"
kit = "sky130"

[library]
cells = ["demo_r"]
layout = "build/layout/{cell}.gds"
schematic = "cells/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "network"
deck = "benches/network.sp"

[[spec]]
name = "network_inl"
figure = "network.inl_lsb"
max = 0.1
unit = "LSB"

[[spec]]
name = "network_dnl_mismatch"
figure = "network.dnl_lsb"
max = 0.75
unit = "LSB"
samples = 2
