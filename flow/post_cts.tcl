# dac10_ctrl repair after the clock tree

# Mark the clock tree as built
set ::clock_tree_built 1

# Time against the built tree with the derate of the project's SDC
read_sdc $::env(DAC10_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold
repair_timing_helper

# Legalise the repaired placement
set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
