include = ["signoff/demo.limits.toml"]

[library]
cells = ["demo_r", "demo_amp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "demo_r"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "dc"
command = "python3 benches/dc.py"
cell = ["demo_r", "demo_amp"]

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "logic"
command = "make -s logic-bench"
