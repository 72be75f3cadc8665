# dac10_bias layout

# Work in the build folder
file mkdir build/layout
cd build/layout

# Geometry in um
#
# Every device comes from the kit's generators, one finger each, with its gate
# contact on top only. A row of devices has its tracks in met2, gate nets above
# and source and drain nets below, reached by met1 stubs. Pins on the ring's
# net run straight to the ring. Tracks of nets that leave the row run right to
# a channel of met3 spines, one a net. Devices stand 1.1 um apart, which leaves
# the 0.7 um that their thick-oxide (hvi) areas need between them, and 0.35 um
# apart in the matched row, where those areas overlap and merge.
set wire 0.4
set track_pitch 0.9
set device_gap 1.1
set matched_gap 0.35
set ring_margin 1.5
set spine_pitch 1.0
set spine_wire 0.6

proc um {value} {
  return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
  box values [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

proc centred_box {x y half_width half_height} {
  box values [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]] \
    [um [expr {$x + $half_width}]] [um [expr {$y + $half_height}]]
}

proc via1_at {x y} {
  centred_box $x $y 0.15 0.15
  sky130::via1_draw
}

proc via2_at {x y} {
  centred_box $x $y 0.2 0.2
  sky130::via2_draw
}

proc via3_at {x y} {
  centred_box $x $y 0.2 0.2
  sky130::via3_draw
}

proc label_at {net layer x y} {
  centred_box $x $y 0.1 0.1
  label $net c $layer
}

# Run the generator of a device with its check, once for each size
proc make_device {generator params} {
  set key [list $generator $params]
  if {![info exists ::made($key)]} {
    set p [sky130::${generator}_defaults]
    dict for {name value} $params {
      dict set p $name $value
    }
    set p [sky130::${generator}_check $p]
    set ::made($key) [magic::gencell_makecell sky130::$generator {*}$p]
  }
  return $::made($key)
}

proc place {cell name x y} {
  box values [um $x] [um $y] [um $x] [um $y]
  getcell $cell child 0 0
  identify $name
}

# Draw a tap strip of a ring, met1 on top
proc tap_strip {contact diffusion x1 y1 x2 y2} {
  paint_box $contact $x1 $y1 $x2 $y2
  if {$x2 - $x1 > $y2 - $y1} {
    paint_box locali [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2
    paint_box $diffusion [expr {$x1 - 0.12}] $y1 [expr {$x2 + 0.12}] $y2
    box values [um [expr {$x1 + 0.1}]] [um [expr {$y1 + 0.1}]] [um [expr {$x2 - 0.1}]] [um [expr {$y2 - 0.1}]]
  } else {
    paint_box locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    paint_box $diffusion $x1 [expr {$y1 - 0.12}] $x2 [expr {$y2 + 0.12}]
    box values [um [expr {$x1 + 0.1}]] [um [expr {$y1 + 0.1}]] [um [expr {$x2 - 0.1}]] [um [expr {$y2 - 0.1}]]
  }
  sky130::mcon_draw
  set xc [expr {($x1 + $x2) / 2}]
  set yc [expr {($y1 + $y2) / 2}]
  if {$x2 - $x1 > $y2 - $y1} {
    paint_box metal1 $x1 [expr {$yc - 0.3}] $x2 [expr {$yc + 0.3}]
  } else {
    paint_box metal1 [expr {$xc - 0.3}] $y1 [expr {$xc + 0.3}] $y2
  }
}

# Draw a tap ring on the centre line x1 y1 x2 y2: p-tap on the substrate, or
# n-tap in an n-well that covers the ring
proc ring {kind x1 y1 x2 y2} {
  if {$kind eq "n"} {
    paint_box nwell [expr {$x1 - 0.85}] [expr {$y1 - 0.85}] [expr {$x2 + 0.85}] [expr {$y2 + 0.85}]
    set contact mvnsc
    set diffusion mvnsd
  } else {
    set contact mvpsc
    set diffusion mvpsd
  }
  tap_strip $contact $diffusion [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
  tap_strip $contact $diffusion [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
  tap_strip $contact $diffusion [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
  tap_strip $contact $diffusion [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# Tracks of every row, drawn once the spine channel is known
set tracks {}

# Draw one row of devices inside its tap ring
#
# Each device is {name w l gate left right}, where left and right are the nets
# of its left and right diffusion; {gap um} adds space. The generator's device
# has its diffusion from -w/2 - shift to w/2 - shift about its origin, its
# source and drain met1 at l/2 + 0.03 to l/2 + 0.26 either side, and its gate
# pad from w/2 + pad to w/2 + pad + 0.23 (shift and pad are 0.155 and 0.005
# for nfet, 0.18 and 0.025 for pfet). below lists the nets of the lower
# tracks from the row outward; extend gives a net's track a left end.
proc draw_row {kind x_left y_base gap devices below {extend {}}} {
  global wire track_pitch ring_margin
  if {$kind eq "n"} {
    set generator sky130_fd_pr__nfet_g5v0d10v5
    set shift 0.155
    set pad 0.005
    set ring_net vssa
    set tap p
  } else {
    set generator sky130_fd_pr__pfet_g5v0d10v5
    set shift 0.18
    set pad 0.025
    set ring_net vdda
    set tap n
  }

  # Place along x and collect the pins
  set cursor [expr {$x_left + $ring_margin}]
  set placed {}
  set above {}
  set max_w 0
  foreach device $devices {
    if {[lindex $device 0] eq "gap"} {
      set cursor [expr {$cursor + [lindex $device 1]}]
      continue
    }
    lassign $device name w l gate left right
    set half [expr {$l / 2.0 + 0.29}]
    set x [expr {$cursor + $half}]
    set cursor [expr {$x + $half + $gap}]
    lappend placed [list $name $w $l $gate $left $right $x]
    set max_w [expr {max($max_w, $w)}]
    if {$gate ne $ring_net && $gate ni $above} {
      lappend above $gate
    }
    foreach net [list $left $right] {
      if {$net ne $ring_net && $net ni $below} {
        lappend below $net
      }
    }
  }
  set x_right [expr {$cursor - $gap + $ring_margin}]

  # Heights: lower tracks, devices aligned at the top of their diffusion, upper tracks
  set count_below [llength $below]
  set y_track {}
  set k 0
  foreach net $below {
    dict set y_track below $net [expr {$y_base + 1.2 + ($count_below - 1 - $k) * $track_pitch}]
    incr k
  }
  set y_bottom [expr {$y_base + 1.2 + max($count_below - 1, 0) * $track_pitch + ($count_below > 0 ? 1.0 : 0.0)}]
  set y_top [expr {$y_bottom + $max_w}]
  set k 0
  foreach net $above {
    dict set y_track above $net [expr {$y_top + 1.2 + $k * $track_pitch}]
    incr k
  }
  set y_ring [expr {$y_top + 1.2 + max([llength $above] - 1, 0) * $track_pitch + 1.2}]

  # Devices, stubs and vias, with the span of each track
  set span {}
  foreach device $placed {
    lassign $device name w l gate left right x
    set params [list w $w l $l nf 1 guard 0 topc 1 botc 0]
    set cell [make_device $generator $params]
    set origin [expr {$y_top - $w / 2.0 + $shift}]
    place $cell $name $x $origin
    set diff_bottom [expr {$y_top - $w}]
    set pad_bottom [expr {$y_top + $shift + $pad}]

    # Gate stub from the pad up
    if {$gate eq $ring_net} {
      set end $y_ring
    } else {
      set end [dict get $y_track above $gate]
      via1_at $x $end
      dict lappend span above,$gate $x
    }
    paint_box metal1 [expr {$x - $wire / 2}] [expr {$pad_bottom + 0.05}] [expr {$x + $wire / 2}] [expr {$end + $wire / 2}]

    # Source and drain stubs from the diffusion down
    foreach net [list $left $right] side {-1 1} {
      set xs [expr {$x + $side * ($l / 2.0 + 0.145)}]
      if {$net eq $ring_net} {
        set end $y_base
      } else {
        set end [dict get $y_track below $net]
        via1_at $xs $end
        dict lappend span below,$net $xs
      }
      paint_box metal1 [expr {$xs - $wire / 2}] [expr {$end - $wire / 2}] [expr {$xs + $wire / 2}] [expr {$diff_bottom + 0.2}]
    }
  }

  # Record the tracks
  dict for {key xs} $span {
    lassign [split $key ,] side net
    set xs [lsort -real $xs]
    set low [lindex $xs 0]
    if {[dict exists $extend $net]} {
      set low [expr {min($low, [dict get $extend $net])}]
    }
    lappend ::tracks [list $net [dict get $y_track $side $net] $low [lindex $xs end]]
  }

  ring $tap $x_left $y_base $x_right $y_ring
  puts [format "bias: row %s from %.2f to %.2f um, %d upper and %d lower tracks" \
    [lindex $placed 0 0] $y_base $y_ring [llength $above] $count_below]
  return [list $x_right $y_ring]
}

load dac10_bias -silent

# Resistor row
#
# XR1 and the eight units of XR2 stand upright at a pitch of 2 um, XR1 in the
# centre slot, with a dummy at each end whose both ends are on the tap strips.
# Units are centred on y = 88.53, so XR1, 57.5 um longer, reaches 28.75 um
# further at both ends. The chain of XR2 alternates its ends, and nr4 crosses
# XR1's body in met1 at the level of the other units' lower pads.
proc make_resistor {l} {
  return [make_device sky130_fd_pr__res_high_po_1p41 [list l $l nx 1 guard 0 vias 1]]
}
set res_centre 88.53
proc pad_y {l side} {
  set outer [expr {$l / 2.0 + 2.05}]
  set inner [expr {$l / 2.0 - 0.055}]
  if {$side eq "top"} {
    return [list [expr {$::res_centre + $inner}] [expr {$::res_centre + $outer}]]
  }
  return [list [expr {$::res_centre - $outer}] [expr {$::res_centre - $inner}]]
}
set res_slots {
  {XDR0 172.5 vssa vssa}
  {XR2a 172.5 nr1 nd}
  {XR2b 172.5 nr1 nr2}
  {XR2c 172.5 nr3 nr2}
  {XR2d 172.5 nr3 nr4}
  {XR1 230 vssa ns}
  {XR2e 172.5 nr5 nr4}
  {XR2f 172.5 nr5 nr6}
  {XR2g 172.5 nr7 nr6}
  {XR2h 172.5 nr7 vssa}
  {XDR10 172.5 vssa vssa}
}
set tap_bottom -31.5
set tap_top 208.5
set res_pins {}
set slot 0
foreach entry $res_slots {
  lassign $entry name l top bottom
  set x [expr {2.0 * $slot}]
  place [make_resistor $l] $name $x $res_centre
  foreach side {top bottom} net [list $top $bottom] {
    lassign [pad_y $l $side] y1 y2
    dict lappend res_pins $side,$net [list $x $y1 $y2]
    if {$net eq "vssa"} {
      set tap [expr {$side eq "top" ? $tap_top : $tap_bottom}]
      paint_box metal1 [expr {$x - 0.5}] [expr {min($y1, $tap)}] [expr {$x + 0.5}] [expr {max($y2, $tap)}]
    }
  }
  incr slot
}

# Join the chain's pads in met1 and label the nodes
foreach net {nr1 nr2 nr3 nr4 nr5 nr6 nr7} {
  foreach side {top bottom} {
    if {[dict exists $res_pins $side,$net]} {
      lassign [dict get $res_pins $side,$net] first second
      lassign $first x1 y1 y2
      set x2 [lindex $second 0]
      paint_box metal1 [expr {$x1 - 0.655}] $y1 [expr {$x2 + 0.655}] $y2
      label_at $net metal1 [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    }
  }
}

# Tap strips above and below the row, joined at both ends in met1
foreach y [list $tap_bottom $tap_top] {
  box values [um -1.5] [um [expr {$y - 0.25}]] [um 21.5] [um [expr {$y + 0.25}]]
  sky130::subconn_draw
  box values [um -1.4] [um [expr {$y - 0.15}]] [um 21.4] [um [expr {$y + 0.15}]]
  sky130::mcon_draw
  paint_box metal1 -2.2 [expr {$y - 0.5}] 22.2 [expr {$y + 0.5}]
}
foreach x {-1.7 21.7} {
  paint_box metal1 [expr {$x - 0.5}] [expr {$tap_bottom - 0.5}] [expr {$x + 0.5}] [expr {$tap_top + 0.5}]
}

# Matched NMOS row
#
# XMN1 sits in the centre with the two units of XMN3 beside it, and the eight
# units of XMN2 four on each side, mirrored, so that all three share one
# centroid. A dummy with every terminal on vssa ends the row at both sides.
set x_rows 26.0
set matched {
  {XMND0 20 2 vssa vssa vssa}
  {XMN2a 20 2 nb ns nd}
  {XMN2b 20 2 nb nd ns}
  {XMN2c 20 2 nb ns nd}
  {XMN2d 20 2 nb nd ns}
  {XMN3a 20 2 nb vssa no}
  {XMN1 20 2 nb nb vssa}
  {XMN3b 20 2 nb no vssa}
  {XMN2e 20 2 nb ns nd}
  {XMN2f 20 2 nb nd ns}
  {XMN2g 20 2 nb ns nd}
  {XMN2h 20 2 nb nd ns}
  {XMND1 20 2 vssa vssa vssa}
}
set y_matched -12.9
lassign [draw_row n $x_rows $y_matched $matched_gap $matched {nb no nd ns} {nd 2.0 ns 10.0}] row_right(m) row_top(m)

# Bring nd and ns from the resistor pads down and up to their tracks in met2
foreach {net side} {nd bottom ns bottom} {
  lassign [lindex [dict get $res_pins $side,$net] 0] x y1 y2
  set y_pad [expr {($y1 + $y2) / 2}]
  foreach track $tracks {
    if {[lindex $track 0] eq $net} {
      set y [lindex $track 1]
    }
  }
  centred_box $x $y_pad 0.4 0.4
  sky130::via1_draw
  paint_box metal2 [expr {$x - 0.3}] [expr {min($y_pad, $y) - 0.2}] [expr {$x + 0.3}] [expr {max($y_pad, $y) + 0.2}]
}

# Join the resistors' taps to the matched row's ring
paint_box metal1 21.2 [expr {$y_matched - 0.3}] [expr {$x_rows + 0.3}] [expr {$y_matched + 0.3}]

# Cascodes, power-down clamps and start-up NMOS in one ring
set others {
  {XMN6a 5 2 nc ibias no}
  {XMN4 5 2 nc nb nc}
  {XMN5 5 2 nc nd pb}
  {XMN6b 5 2 nc no ibias}
  {gap 1.5}
  {XMD1 1 1 pd nb vssa}
  {XMD2 1 1 pd vssa nc}
  {gap 1.5}
  {XMS1 0.42 2 kick pb sw}
  {XMS2 0.42 2 pdb sw vssa}
  {XMS3 2 1 nb vssa kick}
}
set y_others [expr {$row_top(m) + 1.5}]
lassign [draw_row n $x_rows $y_others $device_gap $others {}] row_right(c) row_top(c)

# PMOS pair in its own n-well ring
set pair {
  {XMP1 16 8 pb nc vdda}
  {XMP2 16 8 pb vdda pb}
}
set y_pair [expr {$row_top(c) + 3.2}]
lassign [draw_row p $x_rows $y_pair $device_gap $pair {}] row_right(p) row_top(p)

# Start-up and clamp PMOS in a second n-well ring
set small {
  {XMS4 0.42 1 pdb kick vdda}
  {XMD3 1 1 pdb vdda pb}
}
set y_small [expr {$row_top(p) + 4.0}]
lassign [draw_row p $x_rows $y_small $device_gap $small {}] row_right(s) row_top(s)

# Spine channel right of the widest ring
set spines {nb nc pb nd no pdb pd kick ibias vssa vdda}
set x_channel [expr {max($row_right(m), $row_right(c), $row_right(p), $row_right(s)) + 1.6}]
set k 0
foreach net $spines {
  set spine_x($net) [expr {$x_channel + $k * $spine_pitch}]
  set spine_low($net) {}
  set spine_high($net) {}
  incr k
}
proc reach {net y} {
  if {$::spine_low($net) eq "" || $y < $::spine_low($net)} {
    set ::spine_low($net) $y
  }
  if {$::spine_high($net) eq "" || $y > $::spine_high($net)} {
    set ::spine_high($net) $y
  }
}

# Draw the tracks, out to their spines where they have one
foreach track $tracks {
  lassign $track net y low high
  if {[info exists spine_x($net)]} {
    set high $spine_x($net)
    via2_at $high $y
    reach $net $y
  }
  paint_box metal2 [expr {$low - $wire / 2}] [expr {$y - $wire / 2}] [expr {$high + $wire / 2}] [expr {$y + $wire / 2}]
  if {$net in {ns sw}} {
    label_at $net metal2 [expr {$low + 0.2}] $y
  }
}

# Join each ring to its supply spine from its lower right corner
foreach {row net y} [list m vssa $y_matched c vssa $y_others p vdda $y_pair s vdda $y_small] {
  set x $row_right($row)
  via1_at $x $y
  paint_box metal2 [expr {$x - $wire / 2}] [expr {$y - $wire / 2}] [expr {$spine_x($net) + $wire / 2}] [expr {$y + $wire / 2}]
  via2_at $spine_x($net) $y
  reach $net $y
}

# MIM capacitor above the channel
#
# The generator draws the met3 bottom plate 9.86 by 8.4 um about its origin and
# the met4 top plate from x = -4.535 to 3.075. The vdda spine runs into the
# bottom plate, and the top plate reaches down in met4 to a via3 on the kick
# spine's end, which stops 1.7 um below the bottom plate, past the 1.34 um that
# Magic's capm.11 asks of unrelated met3. The other spines end lower still.
set cap [make_device sky130_fd_pr__cap_mim_m3_1 {w 8 l 8}]
set x_cap [expr {$spine_x(vdda) - 3.6}]
set top_others 0
foreach net $spines {
  if {$net ne "vdda" && $spine_high($net) ne ""} {
    set top_others [expr {max($top_others, $spine_high($net))}]
  }
}
set y_cap [expr {max($row_top(s), $top_others) + 7.0}]
place $cap XC1 $x_cap $y_cap
set y_kick [expr {$y_cap - 6.2}]
reach kick $y_kick
via3_at $spine_x(kick) $y_kick
paint_box metal4 [expr {$spine_x(kick) - 0.3}] [expr {$y_kick - 0.2}] [expr {$spine_x(kick) + 0.3}] [expr {$y_cap - 3.0}]
reach vdda $y_cap

# Draw the spines and label them
foreach net $spines {
  set x $spine_x($net)
  paint_box metal3 [expr {$x - $spine_wire / 2}] [expr {$spine_low($net) - 0.3}] \
    [expr {$x + $spine_wire / 2}] [expr {$spine_high($net) + 0.3}]
  if {$net ni {ibias pd pdb vdda vssa}} {
    label_at $net metal3 $x $spine_low($net)
  }
}

# Ports in the order of the .subckt line, labelled on their spines' lower ends
set index 1
foreach net {ibias pd pdb vdda vssa} {
  label_at $net metal3 $spine_x($net) $spine_low($net)
  port make $index
  incr index
}

# Write the GDS alone, since a .mag left here would be loaded and drawn over
select top cell
puts [format "bias: dac10_bias is %.2f by %.2f um" \
  [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
gds write dac10_bias.gds
puts "bias: wrote [file join [pwd] dac10_bias.gds]"
quit -noprompt
