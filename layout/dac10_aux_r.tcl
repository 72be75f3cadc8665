# dac10_aux_r layout

source [file join [file dirname [file normalize [info script]]] resistor_row.tcl]

# Assign the slots to legs, centre slot 33 to leg 5
#
# Slots 33 - d and 33 + d hold leg j, where 2^j is the largest power of two
# that divides d (1 to 31). Every leg is then mirrored about the centre, so its
# centroid lies on the centre slot, and the legs interleave along the row.
set leg_slots [dict create 5 33]
for {set d 1} {$d <= 31} {incr d} {
  set leg 0
  while {$d % (2 << $leg) == 0} {
    incr leg
  }
  dict lappend leg_slots $leg [expr {33 - $d}] [expr {33 + $d}]
}

# Fill the slots, two dummies at each end
set slots [lrepeat 67 {dummy {} {}}]

# Chain each leg's units from left to right, switch first and vrefl last
#
# The ends alternate between the top and bottom tracks. A leg of an odd count
# starts at the bottom, so every leg ends on the top, where vrefl runs. Units of
# a chain are named as in the schematic, and so are the nodes between them.
# Extraction gives capacitance only, so the longest strap of each leg, pad to
# pad through both stubs and its track, is listed here (make layout prints
# every strap):
#
#   leg    um   ohm
#   0      11   0.6
#   1      18   1.0
#   2      29   1.6
#   3      48   2.5
#   4      83   4.2
#   5      none, its unit sits between s5 and vrefl
#
# vrefl, shared by every leg, runs 81 um (4.1 ohm) from the centre slot to the
# last unit of leg 0.
dict for {leg positions} $leg_slots {
  set positions [lsort -integer $positions]
  set count [llength $positions]
  set in s$leg
  set top_in [expr {$count % 2 == 0}]
  for {set k 1} {$k <= $count} {incr k} {
    set out [expr {$k == $count ? "vrefl" : "a${leg}_$k"}]
    if {$top_in} {
      set entry [list XR${leg}_$k $in $out]
    } else {
      set entry [list XR${leg}_$k $out $in]
    }
    lset slots [lindex $positions [expr {$k - 1}]] $entry
    set in $out
    set top_in [expr {!$top_in}]
  }
}

# Draw the row and write its GDS
draw_row dac10_aux_r $slots {s0 s1 s2 s3 s4 s5 vrefl vssa}
quit -noprompt
