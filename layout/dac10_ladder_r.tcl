# dac10_ladder_r layout

source [file join [file dirname [file normalize [info script]]] resistor_row.tcl]

# 2R legs from the centre out, as {prefix node mid switch side of the node unit}
#
# The two units of a leg sit in slots 16 - pair and 24 + pair, mirrored about
# the centre slot 20, so a linear gradient cancels in every leg. The thermometer
# and upper binary legs take the inner pairs, where the straps are shortest.
# Extraction gives capacitance only, so the longest strap of each leg, pad to
# pad through both stubs and its track, is listed here (make layout prints
# every strap):
#
#   leg    um   ohm      leg    um   ohm      leg    um   ohm
#   M1     23   1.2      M6     65   3.5      B3     95   5.0
#   M2     33   1.8      M7     72   3.9      B2     83   4.2
#   M3     40   2.1      B6     60   3.1      B1    106   5.6
#   M4     51   2.7      B5     83   4.5      B0     94   4.8
#   M5     58   3.1      B4     71   3.7      T     101   5.2
#
# The node straps from the series units to the legs are 21 to 49 um long
# (1.1 to 2.6 ohm).
set legs {
  {XRM1 lout m1_mid t1 right}
  {XRM2 lout m2_mid t2 right}
  {XRM3 lout m3_mid t3 right}
  {XRM4 lout m4_mid t4 right}
  {XRM5 lout m5_mid t5 right}
  {XRM6 lout m6_mid t6 right}
  {XRM7 lout m7_mid t7 right}
  {XRB6 n6 b6_mid s6 right}
  {XRB5 n5 b5_mid s5 right}
  {XRB4 n4 b4_mid s4 right}
  {XRB3 n3 b3_mid s3 left}
  {XRB2 n2 b2_mid s2 left}
  {XRB1 n1 b1_mid s1 left}
  {XRB0 n0 b0_mid s0 left}
  {XRT n0 term_mid sterm left}
}

# Nodes reached from the bottom ends of the series units
#
# A leg's node unit takes its node on the same side as the series units and its
# mid node on the other, so every net stays on one side of the row.
set bottom_nodes {n0 n2 n4 n6}

# Fill the slots, two dummies at each end
set slots [lrepeat 41 {dummy {} {}}]

# Place the series units in the seven central slots, ends alternating
#
# A single unit cannot cancel a gradient, so these take the slots where it is
# smallest.
set nodes {n0 n1 n2 n3 n4 n5 n6 lout}
for {set k 0} {$k < 7} {incr k} {
  set low [lindex $nodes $k]
  set high [lindex $nodes [expr {$k + 1}]]
  if {$low in $bottom_nodes} {
    lset slots [expr {17 + $k}] [list XRS$k $high $low]
  } else {
    lset slots [expr {17 + $k}] [list XRS$k $low $high]
  }
}

# Place each leg's node unit and switch unit on opposite sides of the centre
set pair 0
foreach leg $legs {
  lassign $leg prefix node mid switch side
  set left [expr {16 - $pair}]
  set right [expr {24 + $pair}]
  if {$side eq "left"} {
    set node_slot $left
    set switch_slot $right
  } else {
    set node_slot $right
    set switch_slot $left
  }
  if {$node in $bottom_nodes} {
    lset slots $node_slot [list ${prefix}_1 $mid $node]
    lset slots $switch_slot [list ${prefix}_2 $mid $switch]
  } else {
    lset slots $node_slot [list ${prefix}_1 $node $mid]
    lset slots $switch_slot [list ${prefix}_2 $switch $mid]
  }
  incr pair
}

# Draw the row and write its GDS
draw_row dac10_ladder_r $slots \
  {lout s0 s1 s2 s3 s4 s5 s6 t1 t2 t3 t4 t5 t6 t7 sterm vssa}
quit -noprompt
