# dac10_ctrl unrouted nets

# Count the signal nets with two or more pins and no wire, for the flow bench.
# The stock flow stops on such nets but never prints their number.
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted_nets
  }
}
puts "dac10 post-route check: $unrouted_nets unrouted nets"
