# Device rows with track routing

# Geometry in um
#
# Every terminal drops a met2 stub upwards into the channel above its row,
# where each net has a met3 track. A net that reaches several channels joins
# its tracks with a met4 spine.
namespace eval rows {
  variable grid 0.005
  variable ring_clear 1.2
  variable device_gap 1.0
  variable stub 0.4
  variable track 0.5
  variable track_space 0.4
  variable spine 0.8
  variable spine_space 0.6
  variable wide {}
  variable near {}
  variable wide_width 2.0
  variable cells {}
  variable items {}
  variable pins {}
  variable islands {}
}

proc um {value} {
  return [format %.3fum $value]
}

proc on_grid {value} {
  return [expr {round($value / $rows::grid) * $rows::grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

proc draw_via {kind x1 y1 x2 y2} {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  sky130::${kind}_draw
}

# Make one generator device, cached by its parameters
proc mos_cell {type w l nf} {
  set key "$type $w $l $nf"
  if {[dict exists $rows::cells $key]} {
    return [dict get $rows::cells $key]
  }
  set device sky130_fd_pr__${type}fet_g5v0d10v5
  set p [sky130::${device}_defaults]
  dict set p w $w
  dict set p l $l
  dict set p nf $nf
  dict set p guard 0
  dict set p botc 0
  set p [sky130::${device}_check $p]
  set cell [magic::gencell_makecell sky130::$device {*}$p]
  dict set rows::cells $key $cell
  return $cell
}

# Make one MIM capacitor
#
# The check clamps w and l to 30 um by default. Raise the limit to the size
# asked for, which both DRC decks accept at 36 um.
proc mim_cell {w l} {
  set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
  dict set p w $w
  dict set p l $l
  dict set p wmax $w
  dict set p lmax $l
  set p [sky130::sky130_fd_pr__cap_mim_m3_1_check $p]
  return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 {*}$p]
}

# Give the terminal offsets of a device from its generator origin
#
# The generator centres the cell on its bounding box, so with the bottom gate
# contact left off the diffusion sits a little below the origin.
proc mos_shape {type w l nf} {
  set to_poly [expr {$type eq "p" ? 0.32 : 0.275}]
  set shift [expr {$type eq "p" ? -0.18 : -0.155}]
  set pitch [expr {$l + 0.29}]
  set half [expr {$nf * $pitch / 2.0 + 0.145}]
  set left $half
  if {$pitch < 1.2} {
    set left [expr {$nf * $pitch / 2.0 + 0.75 + 0.13}]
  }
  dict create pitch $pitch shift $shift gate [expr {$w / 2.0 + $to_poly}] \
    left $left right $half bottom [expr {$w / 2.0 + 0.13}] \
    top [expr {$w / 2.0 + $to_poly + 0.2}]
}

# Record a terminal stub of a row
proc add_pin {row net x y kind {width ""}} {
  if {$width eq ""} {
    set width [expr {$net in $rows::wide ? 0.5 : $rows::stub}]
    if {$kind eq "m4"} {
      set width [expr {$net in $rows::wide ? $rows::wide_width : $rows::stub}]
    }
  }
  lappend rows::pins [list $net $row [on_grid $x] [on_grid $y] $kind $width]
}

# Measure one island of devices, as {width height bottom}
proc island_size {devices} {
  set width [expr {2 * $rows::ring_clear}]
  set top 0
  set bottom 0
  set count 0
  foreach device $devices {
    lassign $device name type w l nf nets
    set shape [mos_shape $type $w $l $nf]
    set width [expr {$width + [dict get $shape left] + [dict get $shape right]}]
    if {$count > 0} {
      set width [expr {$width + $rows::device_gap}]
    }
    set top [expr {max($top, [dict get $shape top])}]
    set bottom [expr {max($bottom, [dict get $shape bottom])}]
    incr count
  }
  list [on_grid $width] [on_grid [expr {$top + $bottom + 2 * $rows::ring_clear}]] [on_grid $bottom]
}

# Place the devices of one island with their ring, from x0 and y0 in row row
#
# Returns the right edge of the ring box.
proc place_island {row x0 y0 kind body devices} {
  lassign [island_size $devices] width height bottom
  set x1 [expr {$x0 + $width}]
  set y1 [expr {$y0 + $height}]
  raise_top $row [expr {$y1 + 0.3}]
  set centre [expr {$y0 + $rows::ring_clear + $bottom}]
  lappend rows::islands [list $row $x0 $y0 $x1 $y1 $kind $body]

  # Place each device and record its stubs
  set x [expr {$x0 + $rows::ring_clear}]
  foreach device $devices {
    lassign $device name type w l nf nets
    lassign $nets drain gate source
    set shape [mos_shape $type $w $l $nf]
    set pitch [dict get $shape pitch]
    set xc [on_grid [expr {$x + [dict get $shape left]}]]
    set yo [on_grid [expr {$centre - [dict get $shape shift]}]]
    if {$name eq ""} {
      set name XD${row}_[llength $rows::items]
    }
    lappend rows::items [list mos $name $type $w $l $nf $xc $yo]
    set via_h [expr {max(0.26, min($w - 0.4, $w / 2.0))}]
    for {set j 0} {$j <= $nf} {incr j} {
      set xj [expr {$xc + ($j - $nf / 2.0) * $pitch}]
      add_pin $row [expr {$j % 2 ? $source : $drain}] $xj $centre m1.$via_h
    }
    set gy [expr {$centre + [dict get $shape gate]}]
    if {$pitch < 1.2} {
      set gx [expr {$xc - $nf * $pitch / 2.0 - 0.75}]
      lappend rows::items [list gate $gx [expr {$xc + $nf * $pitch / 2.0 - $pitch / 2.0}] $gy]
      add_pin $row $gate $gx [expr {$gy + 0.07}] m1.0.26
    } else {
      set first [expr {$xc - ($nf - 1) * $pitch / 2.0}]
      lappend rows::items [list gate $first [expr {$first + ($nf - 1) * $pitch}] $gy]
      for {set k 0} {$k < $nf} {incr k} {
        add_pin $row $gate [expr {$first + $k * $pitch}] [expr {$gy + 0.07}] m1.0.26
      }
    }
    set x [expr {$xc + [dict get $shape right] + $rows::device_gap}]
  }

  # Tie the ring to the body at both top corners
  add_pin $row $body [expr {$x0 + 0.5}] $y1 m1.0.26
  add_pin $row $body [expr {$x1 - 0.5}] $y1 m1.0.26
  return $x1
}

# Place a MIM capacitor of w by l with its plates on top and bottom nets
#
# The top plate leaves upwards in met4. The bottom plate gets a met3 tab at its
# upper right corner, clear of the top plate's met4, and a via2 to its stub.
proc place_mim {row x0 y0 name w l top bottom} {
  set half_w [expr {$w / 2.0 + 0.93}]
  set half_h [expr {$l / 2.0 + 0.2}]
  set xc [on_grid [expr {$x0 + $half_w}]]
  set yc [on_grid [expr {$y0 + $half_h}]]
  lappend rows::items [list mim $name $w $l $xc $yc]
  add_pin $row $top [expr {$xc - 0.73}] [expr {$yc + $l / 2.0 - 1.0}] m4
  add_pin $row $bottom [expr {$xc + $w / 2.0 - 2.5}] [expr {$yc + $half_h + 0.9}] m3
  lappend rows::items [list tab [expr {$xc + $w / 2.0 - 3.0}] [expr {$yc + $half_h - 0.5}] \
    [expr {$xc + $w / 2.0 - 2.0}] [expr {$yc + $half_h + 1.3}]]
  raise_top $row [expr {$yc + $half_h + 1.3}]
  return [expr {$xc + $half_w}]
}

proc raise_top {row y} {
  if {![info exists rows::top($row)] || $rows::top($row) < $y} {
    set rows::top($row) $y
  }
}

proc clear_rows {} {
  set rows::items {}
  set rows::pins {}
  set rows::islands {}
  array unset rows::top
}

# Pack intervals {key low high} into tracks, longest first
proc pack_intervals {spans space} {
  set spans [lsort -real -decreasing -command {apply {{a b} {
    set la [expr {[lindex $a 2] - [lindex $a 1]}]
    set lb [expr {[lindex $b 2] - [lindex $b 1]}]
    expr {$la < $lb ? -1 : ($la > $lb ? 1 : 0)}
  }}} $spans]
  set used {}
  set result {}
  foreach span $spans {
    lassign $span key low high
    set slot 0
    while {[dict exists $used $slot]} {
      set free 1
      foreach taken [dict get $used $slot] {
        lassign $taken other_low other_high
        if {$low < $other_high + $space && $high > $other_low - $space} {
          set free 0
          break
        }
      }
      if {$free} break
      incr slot
    }
    dict lappend used $slot [list $low $high]
    dict set result $key $slot
  }
  return $result
}

proc net_width {net} {
  expr {$net in $rows::wide ? $rows::wide_width : $rows::track}
}

# Choose a spine for every net that reaches more than one channel
#
# A spine sits near the middle of its net's stubs and moves aside in steps of
# 0.2 um until it clears every other net's spine over the channels they share.
# Reserved spans (the MIM's met4 stub) block other nets the same way.
proc choose_spines {low high reserved {apart {}}} {
  set spines {}
  set taken $reserved
  set nets {}
  foreach pin $rows::pins {
    dict lappend nets [lindex $pin 0] $pin
  }
  set order {}
  dict for {net list} $nets {
    set channels [lsort -unique -integer [lmap pin $list {lindex $pin 1}]]
    if {[llength $channels] > 1} {
      lappend order [list $net [llength $list]]
    }
  }
  set order [lsort -integer -decreasing -index 1 $order]
  foreach entry $order {
    set net [lindex $entry 0]
    set list [dict get $nets $net]
    set channels [lsort -integer [lmap pin $list {lindex $pin 1}]]
    set first [lindex $channels 0]
    set last [lindex $channels end]
    set xs [lsort -real [lmap pin $list {lindex $pin 2}]]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    foreach spine_pin $list {
      if {[lindex $spine_pin 4] eq "m4"} {
        set want [lindex $spine_pin 2]
      }
    }
    set width [expr {$net in $rows::wide ? $rows::wide_width : $rows::spine}]
    set keep_out {}
    if {[dict exists $apart $net]} {
      foreach other [dict get $apart $net] {
        set xs [lmap pin [dict get $nets $other] {lindex $pin 2}]
        lappend keep_out [list [expr {[tcl::mathfunc::min {*}$xs] - 8.0}] [expr {[tcl::mathfunc::max {*}$xs] + 8.0}]]
      }
    }
    for {set step 0} {$step < 4000} {incr step} {
      set offset [expr {($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.2}]
      set x [on_grid [expr {$want + $offset}]]
      if {$x - $width / 2 < $low || $x + $width / 2 > $high} continue
      set free 1
      foreach span $keep_out {
        if {$x + $width / 2 > [lindex $span 0] && $x - $width / 2 < [lindex $span 1]} {
          set free 0
        }
      }
      foreach other $taken {
        lassign $other other_net other_x other_width other_first other_last
        if {$other_net eq $net} continue
        if {$first > $other_last || $last < $other_first} continue
        if {abs($x - $other_x) < ($width + $other_width) / 2 + $rows::spine_space} {
          set free 0
          break
        }
      }
      if {$free} break
    }
    if {!$free} {
      error "no room for the spine of $net"
    }
    lappend taken [list $net $x $width $first $last]
    dict set spines $net [list $x $width $first $last]
  }
  return $spines
}

# Give every net of each channel a track and return {net {slot low high}} per channel
proc channel_tracks {channel spines} {
  set spans {}
  set ends {}
  foreach pin $rows::pins {
    lassign $pin net row x y kind width
    if {$row != $channel} continue
    set low [expr {$x - $width / 2}]
    set high [expr {$x + $width / 2}]
    if {[dict exists $ends $net]} {
      lassign [dict get $ends $net] other_low other_high
      set low [expr {min($low, $other_low)}]
      set high [expr {max($high, $other_high)}]
    }
    dict set ends $net [list $low $high]
  }
  dict for {net span} $ends {
    lassign $span low high
    if {[dict exists $spines $net]} {
      lassign [dict get $spines $net] x width
      set low [expr {min($low, $x - $width / 2)}]
      set high [expr {max($high, $x + $width / 2)}]
    }
    set low [expr {$low - 0.2}]
    set high [expr {$high + 0.2}]
    dict set ends $net [list $low $high]
    lappend spans [list $net $low $high]
  }

  # Pack the wide nets nearest the row, then the quiet ones
  set groups [list [lmap span $spans {expr {[lindex $span 0] in $rows::wide ? $span : [continue]}}]]
  lappend groups [lmap span $spans {expr {[lindex $span 0] in $rows::near ? $span : [continue]}}]
  lappend groups [lmap span $spans {expr {[lindex $span 0] in [concat $rows::wide $rows::near] ? [continue] : $span}}]
  set slots {}
  set count 0
  foreach group $groups {
    set next $count
    dict for {net slot} [pack_intervals $group 0.5] {
      dict set slots $net [expr {$slot + $count}]
      set next [expr {max($next, $slot + $count + 1)}]
    }
    set count $next
  }
  set result {}
  dict for {net slot} $slots {
    lassign [dict get $ends $net] low high
    dict set result $net [list $slot $low $high]
  }
  return $result
}

# Draw a tap ring on box x0 y0 x1 y1, n-type in an n-well or p-type
proc draw_ring {x0 y0 x1 y1 kind} {
  if {$kind eq "p"} {
    set diff mvnsd
    set contact mvnsc
    paint_box nwell [expr {$x0 - 0.6}] [expr {$y0 - 0.6}] [expr {$x1 + 0.6}] [expr {$y1 + 0.6}]
  } else {
    set diff mvpsd
    set contact mvpsc
  }
  set sides [list \
    [list $x0 $y0 $x1 $y0 h] [list $x0 $y1 $x1 $y1 h] \
    [list $x0 $y0 $x0 $y1 v] [list $x1 $y0 $x1 $y1 v]]
  foreach side $sides {
    lassign $side ax ay bx by dir
    paint_box $diff [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$bx + 0.145}] [expr {$by + 0.145}]
    paint_box li [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
    if {$dir eq "h"} {
      paint_box $contact [expr {$ax + 0.3}] [expr {$ay - 0.085}] [expr {$bx - 0.3}] [expr {$by + 0.085}]
      box values [um [expr {$ax + 0.3}]] [um [expr {$ay - 0.085}]] [um [expr {$bx - 0.3}]] [um [expr {$by + 0.085}]]
    } else {
      paint_box $contact [expr {$ax - 0.085}] [expr {$ay + 0.3}] [expr {$bx + 0.085}] [expr {$by - 0.3}]
      box values [um [expr {$ax - 0.085}]] [um [expr {$ay + 0.3}]] [um [expr {$bx + 0.085}]] [um [expr {$by - 0.3}]]
    }
    sky130::mcon_draw
    paint_box metal1 [expr {$ax - 0.115}] [expr {$ay - 0.115}] [expr {$bx + 0.115}] [expr {$by + 0.115}]
  }
}

# Stack the tracks of one channel from y upwards
#
# Returns {net {slot low high centre width}} and the channel's top edge.
proc stack_tracks {tracks y} {
  set widths {}
  dict for {net entry} $tracks {
    set slot [lindex $entry 0]
    set width [net_width $net]
    if {![dict exists $widths $slot] || [dict get $widths $slot] < $width} {
      dict set widths $slot $width
    }
  }
  set centres {}
  foreach slot [lsort -integer [dict keys $widths]] {
    set width [dict get $widths $slot]
    dict set centres $slot [on_grid [expr {$y + $width / 2}]]
    set y [expr {$y + $width + $rows::track_space}]
  }
  set result {}
  dict for {net entry} $tracks {
    lassign $entry slot low high
    dict set result $net [list $slot [on_grid $low] [on_grid $high] [dict get $centres $slot] [net_width $net]]
  }
  list $result $y
}

# Make every device cell before drawing, since the generator moves the box
proc make_cells {} {
  foreach item $rows::items {
    switch [lindex $item 0] {
      mos {
        lassign $item kind name type w l nf
        mos_cell $type $w $l $nf
      }
      mim {
        lassign $item kind name w l
        dict set rows::cells "mim $w $l" [mim_cell $w $l]
      }
    }
  }
}

# Draw every recorded item, stub, track and spine in the edit cell
#
# placed holds the stacked tracks of every channel.
proc draw_routes {placed spines} {
  foreach item $rows::items {
    switch [lindex $item 0] {
      mos {
        lassign $item kind name type w l nf xc yo
        box values [um $xc] [um $yo] [um $xc] [um $yo]
        getcell [mos_cell $type $w $l $nf] child 0 0
        identify $name
      }
      gate {
        lassign $item kind x0 x1 y
        paint_box metal1 [expr {$x0 - 0.13}] [expr {$y - 0.115}] [expr {$x1 + 0.13}] [expr {$y + 0.115}]
      }
      mim {
        lassign $item kind name w l xc yc
        box values [um $xc] [um $yc] [um $xc] [um $yc]
        getcell [dict get $rows::cells "mim $w $l"] child 0 0
        identify $name
      }
      tab {
        lassign $item kind x0 y0 x1 y1
        paint_box metal3 $x0 $y0 $x1 $y1
      }
    }
  }

  foreach island $rows::islands {
    lassign $island row x0 y0 x1 y1 kind body
    draw_ring $x0 $y0 $x1 $y1 $kind
  }

  # Draw the tracks
  dict for {channel tracks} $placed {
    dict for {net entry} $tracks {
      lassign $entry slot low high yc width
      paint_box metal3 $low [expr {$yc - $width / 2}] $high [expr {$yc + $width / 2}]
    }
  }

  # Drop each stub from its terminal to its track
  foreach pin $rows::pins {
    lassign $pin net row x y kind width
    lassign [dict get $placed $row $net] slot low high yc track_width
    set half [expr {$width / 2}]
    set top [expr {$yc + $track_width / 2}]
    switch -glob $kind {
      m1.* {
        set via_h [string range $kind 3 end]
        draw_via via1 [expr {$x - 0.13}] [expr {$y - $via_h / 2}] [expr {$x + 0.13}] [expr {$y + $via_h / 2}]
        paint_box metal2 [expr {$x - $half}] [expr {$y - min($via_h / 2, 0.2)}] [expr {$x + $half}] $top
      }
      m3 {
        draw_via via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        paint_box metal2 [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] $top
      }
      m4 {
        paint_box metal4 [expr {$x - $half}] $y [expr {$x + $half}] $top
        set cut [expr {max(0.17, min($half, $track_width / 2) - 0.1)}]
        draw_via via3 [expr {$x - $cut}] [expr {$yc - $cut}] [expr {$x + $cut}] [expr {$yc + $cut}]
        continue
      }
    }
    set cut [expr {min($half, 0.2)}]
    set cut_y [expr {min($track_width / 2 - 0.1, 0.6)}]
    draw_via via2 [expr {$x - $cut}] [expr {$yc - $cut_y}] [expr {$x + $cut}] [expr {$yc + $cut_y}]
  }

  # Join the tracks of each net with its spine
  dict for {net spine} $spines {
    lassign $spine x width
    set ys {}
    dict for {channel tracks} $placed {
      if {[dict exists $tracks $net]} {
        lassign [dict get $tracks $net] slot low high yc track_width
        lappend ys [list $yc $track_width]
        set half [expr {max(0.17, min($width, $track_width) / 2 - 0.1)}]
        draw_via via3 [expr {$x - $half}] [expr {$yc - $half}] [expr {$x + $half}] [expr {$yc + $half}]
      }
    }
    if {[llength $ys] == 0} continue
    set ys [lsort -real -index 0 $ys]
    lassign [lindex $ys 0] y_low w_low
    lassign [lindex $ys end] y_high w_high
    paint_box metal4 [expr {$x - $width / 2}] [expr {$y_low - $w_low / 2}] \
      [expr {$x + $width / 2}] [expr {$y_high + $w_high / 2}]
  }
}
