# Row of res_high_po_1p41 units

# Work in the build folder
file mkdir build/layout
cd build/layout

# Row geometry in um
#
# Units stand upright from y = 0 to 177.06 at a pitch of 2 um, because 1.50 um
# breaks poly.2 and li.3. The generator's met1 pads span y = 0.23 to 2.335 and
# 174.725 to 176.83, and the via1 areas below sit inside them. Every wire is
# 1 um wide.
set pitch 2.0
set unit_height 177.06
set pad_via {bottom {0.8 1.8} top {175.25 176.25}}
set track_pitch 1.6
set wire 1.0

proc um {value} {
  return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

proc slot_x {slot} {
  return [expr {$slot * $::pitch}]
}

proc track_y {side track} {
  if {$side eq "top"} {
    return [expr {$::unit_height + 2.0 + $track * $::track_pitch}]
  }
  return [expr {-2.0 - $track * $::track_pitch}]
}

# Make one unit of 172.5 um, about 40 kohm
proc make_unit {} {
  set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
  dict set p l 172.5
  dict set p nx 1
  dict set p guard 0
  dict set p vias 1
  set p [sky130::sky130_fd_pr__res_high_po_1p41_check $p]
  return [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 {*}$p]
}

# Pack the nets of one side into tracks, shortest span nearest the row
proc assign_tracks {pins} {
  set spans {}
  dict for {net slots} $pins {
    if {[llength $slots] > 1} {
      set slots [lsort -integer $slots]
      lappend spans [list $net [lindex $slots 0] [lindex $slots end]]
    }
  }
  set spans [lsort -command {apply {{a b} {
    expr {[lindex $a 2] - [lindex $a 1] - [lindex $b 2] + [lindex $b 1]}
  }}} $spans]
  set used {}
  set tracks {}
  foreach span $spans {
    lassign $span net low high
    set track 0
    while {[dict exists $used $track]} {
      set free 1
      foreach taken [dict get $used $track] {
        lassign $taken other_low other_high
        if {$low <= $other_high + 1 && $high >= $other_low - 1} {
          set free 0
        }
      }
      if {$free} break
      incr track
    }
    dict lappend used $track [list $low $high]
    dict set tracks $net [list $track $low $high]
  }
  return $tracks
}

# Draw a row from its slot table of {name top_net bottom_net}
#
# A name of "dummy" places a unit with both ends on the tap strips. Ports are
# the nets in the order of the .subckt line. Inner nets get a label on their
# track, so the extracted netlist keeps the schematic's names.
proc draw_row {cell slots ports {ground vssa}} {
  global pitch wire pad_via
  load $cell -silent
  set unit [make_unit]
  set count [llength $slots]
  array set pins {top {} bottom {}}
  set left [expr {[slot_x 0] - 3.0}]
  set right [expr {[slot_x [expr {$count - 1}]] + 3.0}]

  # Place the units by their centres, which are the generator's origin
  set slot 0
  foreach entry $slots {
    lassign $entry name top bottom
    set x [slot_x $slot]
    box values [um $x] [um 88.53] [um $x] [um 88.53]
    getcell $unit child 0 0
    if {$name eq "dummy"} {
      identify XDUMMY$slot
    } else {
      identify $name
      dict lappend pins(top) $top $slot
      dict lappend pins(bottom) $bottom $slot
    }
    incr slot
  }

  # Route each side in met3 tracks
  #
  # Stubs run in met1 and met2 in parallel from the pad to the track, where a
  # stacked via1 and via2 land. A net's strap is its track plus the stubs at
  # both ends, with the kit's 0.047 ohm/sq for met3 and 0.125 ohm/sq for met1
  # and met2 (0.0625 ohm/um for the pair).
  foreach side {top bottom} {
    set tracks [assign_tracks $pins($side)]
    set count_tracks 0
    lassign [dict get $pad_via $side] via_low via_high
    set pad_y [expr {($via_low + $via_high) / 2}]
    dict for {net span} $tracks {
      lassign $span track low high
      set y [track_y $side $track]
      paint_box metal3 [expr {[slot_x $low] - $wire / 2}] [expr {$y - $wire / 2}] \
        [expr {[slot_x $high] + $wire / 2}] [expr {$y + $wire / 2}]
      set count_tracks [expr {max($count_tracks, $track + 1)}]
      if {$net ni $ports} {
        box values [um [slot_x $low]] [um [expr {$y - 0.2}]] [um [slot_x $low]] [um [expr {$y + 0.2}]]
        label $net c metal3
      }
      set span_length [expr {($high - $low) * $pitch}]
      set stub_length [expr {abs($y - $pad_y)}]
      puts [format "row: %-6s %-9s track %2d  strap %5.1f um  %4.2f ohm" $side $net $track \
        [expr {$span_length + 2 * $stub_length}] \
        [expr {($span_length * 0.047 + 2 * $stub_length * 0.0625) / $wire}]]
    }
    set tap($side) [track_y $side $count_tracks]

    # Draw the stubs
    dict for {net pin_slots} $pins($side) {
      foreach slot $pin_slots {
        set x [slot_x $slot]
        box values [um [expr {$x - 0.4}]] [um $via_low] [um [expr {$x + 0.4}]] [um $via_high]
        sky130::via1_draw
        set y $pad_y
        if {[dict exists $tracks $net]} {
          set y [track_y $side [lindex [dict get $tracks $net] 0]]
          box values [um [expr {$x - 0.4}]] [um [expr {$y - 0.4}]] [um [expr {$x + 0.4}]] [um [expr {$y + 0.4}]]
          sky130::via1_draw
          sky130::via2_draw
        }
        set end [expr {$y + ($side eq "top" ? 0.5 : -0.5)}]
        foreach layer {metal1 metal2} {
          paint_box $layer [expr {$x - $wire / 2}] [expr {min($via_low, $end)}] \
            [expr {$x + $wire / 2}] [expr {max($via_high, $end)}]
        }
        set reach($net) [list $side $x $end]
      }
    }
  }

  # Draw the tap strips outside the tracks, joined at both ends in met1
  foreach side {top bottom} {
    set y $tap($side)
    box values [um $left] [um [expr {$y - 0.25}]] [um $right] [um [expr {$y + 0.25}]]
    sky130::subconn_draw
    box values [um [expr {$left + 0.1}]] [um [expr {$y - 0.15}]] [um [expr {$right - 0.1}]] [um [expr {$y + 0.15}]]
    sky130::mcon_draw
    paint_box metal1 [expr {$left - 0.2}] [expr {$y - $wire / 2}] [expr {$right + 0.2}] [expr {$y + $wire / 2}]
  }
  foreach x [list $left $right] {
    paint_box metal1 [expr {$x - 0.7}] [expr {$tap(bottom) - $wire / 2}] [expr {$x + 0.3}] [expr {$tap(top) + $wire / 2}]
  }

  # Tie both ends of every dummy to the tap strips
  set slot 0
  foreach entry $slots {
    if {[lindex $entry 0] eq "dummy"} {
      set x [slot_x $slot]
      paint_box metal1 [expr {$x - $wire / 2}] [expr {$tap(bottom)}] [expr {$x + $wire / 2}] 1.0
      paint_box metal1 [expr {$x - $wire / 2}] 176.0 [expr {$x + $wire / 2}] [expr {$tap(top)}]
    }
    incr slot
  }

  # Carry each port out past its tap strip and label it
  set index 1
  foreach net $ports {
    if {$net eq $ground} {
      set y $tap(bottom)
      box values [um [expr {$left - 0.2}]] [um [expr {$y - 0.5}]] [um [expr {$left + 0.8}]] [um [expr {$y + 0.5}]]
      label $net c metal1
    } else {
      lassign $reach($net) side x end
      set edge [expr {$tap($side) + ($side eq "top" ? 2.0 : -2.0)}]
      paint_box metal2 [expr {$x - $wire / 2}] [expr {min($end, $edge)}] [expr {$x + $wire / 2}] [expr {max($end, $edge)}]
      set inner [expr {$edge + ($side eq "top" ? -1.0 : 1.0)}]
      box values [um [expr {$x - $wire / 2}]] [um [expr {min($inner, $edge)}]] [um [expr {$x + $wire / 2}]] [um [expr {max($inner, $edge)}]]
      label $net c metal2
    }
    port make $index
    incr index
  }

  # Write the GDS alone, since a .mag left here would be loaded and drawn over
  select top cell
  puts "row: $cell is [box width] by [box height] internal units"
  gds write $cell.gds
  puts "row: wrote [file join [pwd] $cell.gds]"
}
