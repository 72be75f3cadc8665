# dac10_buffer layout

source [file join [file dirname [file normalize [info script]]] devices.tcl]

# Work in the build folder
file mkdir build/layout
cd build/layout

# Widen the output and supply wires of the output stage
set rows::wide {out vdda vssa}

# Keep the inputs low in their channel, away from the driver's gate above
set rows::near {inp inn}

# Make one finger of a matched group
proc finger {name type w l nets} {
  list $name $type $w $l 1 $nets
}

# Interleave the input pair as A B B A A B B A
set pair_fingers {}
foreach side {A B B A A B B A} {
  if {$side eq "A"} {
    lappend pair_fingers [finger XM1_[incr count_a] p 15 8 {foldp inp tail}]
  } else {
    lappend pair_fingers [finger XM2_[incr count_b] p 15 8 {foldm inn tail}]
  }
}

# List the rows from the bottom, each a list of islands
#
# An island is {mos KIND BODY DEVICES} with devices {name type w l nf {d g s}},
# where w is the width of one finger, or {mim NAME W L TOP BOTTOM}. An empty
# name is a dummy. Each matched group is one island with a dummy at both ends,
# the fold sinks and the mirror loads as A B B A.
set layout_rows [list \
  [list \
    {mos n vssa {{XM14 n 20 1 40 {out nsink vssa}}}} \
    {mim XC1 36 36 out casp} \
    {mos n vssa {
      {XM5 n 20 1 1 {casm ncas foldm}}
      {XM7 n 20 2 2 {mirror pcas casm}}
      {XM8 n 20 2 2 {drive pcas casp}}
      {XM6 n 20 1 1 {casp ncas foldp}}
      {XMB11 n 11 1 1 {nsink nsink vssa}}
      {XMK2 n 4 1 1 {sense nsink vssa}}
      {XMS7 n 1 0.5 1 {nbias pd vssa}}
      {XMS8 n 1 0.5 1 {ncas pd vssa}}
      {XMS9 n 1 0.5 1 {nsink pd vssa}}}} \
    {mos n vssa {
      {XMB8 n 2 20 1 {pcas nbias vssa}}
      {XMB7 n 0.95 20 1 {ncas ncas vssa}}}}] \
  [list \
    [list mos n vssa [list \
      [finger "" n 20 20 {vssa vssa vssa}] \
      [finger XM3_1 n 20 20 {foldm nbias vssa}] \
      [finger XM4_1 n 20 20 {foldp nbias vssa}] \
      [finger XM4_2 n 20 20 {foldp nbias vssa}] \
      [finger XM3_2 n 20 20 {foldm nbias vssa}] \
      [finger "" n 20 20 {vssa vssa vssa}]]]] \
  [list \
    [list mos p vdda [list \
      [finger "" p 15 6 {vdda vdda vdda}] \
      [finger XM9_1 p 15 6 {loadm mirror vdda}] \
      [finger XM10_1 p 15 6 {loadp mirror vdda}] \
      [finger XM10_2 p 15 6 {loadp mirror vdda}] \
      [finger XM9_2 p 15 6 {loadm mirror vdda}] \
      [finger "" p 15 6 {vdda vdda vdda}]]] \
    {mos p vdda {
      {XM11 p 20 1 2 {mirror pcas loadm}}
      {XM12 p 20 1 2 {drive pcas loadp}}
      {XMB12 p 3.6 6 1 {nsink mirror vdda}}
      {XMB9 p 2 10 1 {pcas pcas vdda}}
      {XMB10 p 2 4 1 {nsink ibias vdda}}
      {XMB6 p 4 4 1 {ncas ibias vdda}}}} \
    {mos p drive {{XMK3 p 4 1 1 {nsink sense drive}}}} \
    {mos n vssa {
      {XMB3 n 8 20 1 {nbias nbias vssa}}
      {XMB5 n 8 20 1 {ptail nbias vssa}}}}] \
  [list \
    [list mos p tail [concat \
      [list [finger "" p 15 8 {tail tail tail}]] $pair_fingers \
      [list [finger "" p 15 8 {tail tail tail}]]]] \
    {mos p vdda {
      {XMT p 20 4 4 {tail ptail vdda}}
      {XMB1 p 16 4 2 {ibias ibias vdda}}
      {XMB2 p 16 4 1 {nbias ibias vdda}}
      {XMB4 p 16 4 1 {ptail ptail vdda}}}}] \
  [list \
    {mos p vdda {
      {XM13 p 20 1 40 {out drive vdda}}
      {XMK1 p 20 1 8 {sense drive vdda}}
      {XMS1 p 1 0.5 1 {ibias pdb vdda}}
      {XMS2 p 1 0.5 1 {ptail pdb vdda}}
      {XMS3 p 1 0.5 1 {pcas pdb vdda}}
      {XMS4 p 1 0.5 1 {mirror pdb vdda}}
      {XMS5 p 1 0.5 1 {drive pdb vdda}}
      {XMS6 p 1 0.5 1 {sense pdb vdda}}}}]]

set ports {inp inn out ibias pd pdb vdda vssa}
set inner {nbias ptail ncas pcas nsink tail foldp foldm casm casp mirror drive loadm loadp sense}

# Place every row with its bottom at the given heights
proc place_rows {bases} {
  clear_rows
  set row 0
  set right 0
  foreach islands $::layout_rows {
    set x 0.0
    set y [lindex $bases $row]
    set well 0
    foreach island $islands {
      if {[lindex $island 0] eq "mim"} {
        lassign $island kind name w l top bottom
        set x [expr {[place_mim $row $x $y $name $w $l $top $bottom] + 2.5}]
        set well 0
        continue
      }
      lassign $island kind type body devices

      # Leave 4 um between rings beside every n-well
      if {$x > 0 && ($well || $type eq "p")} {
        set x [expr {$x + 1.5}]
      }
      set x [expr {[place_island $row $x $y $type $body $devices] + 2.5}]
      set well [expr {$type eq "p"}]
    }
    set right [expr {max($right, $x)}]
    incr row
  }
  return $right
}

# Route every channel for the present row heights
proc route_rows {right} {
  set reserved {}
  foreach pin $rows::pins {
    lassign $pin net row x y kind width
    if {$kind eq "m4"} {
      lappend reserved [list $net $x $width $row $row]
    }
  }

  # Keep the spines of drive and out clear of the input gates
  set spines [choose_spines 0.0 $right $reserved {drive inp out inp}]
  set placed {}
  set tops {}
  for {set row 0} {$row < [llength $::layout_rows]} {incr row} {
    lassign [stack_tracks [channel_tracks $row $spines] [expr {$rows::top($row) + 1.0}]] tracks top
    dict set placed $row $tracks
    lappend tops $top
  }
  list $spines $placed $tops
}

# Size the channels with every row at zero, then stack the rows
#
# The x positions do not depend on the heights, so the second pass gives the
# same spines and tracks.
set count [llength $layout_rows]
set right [place_rows [lrepeat $count 0.0]]
lassign [route_rows $right] spines placed tops
set bases {0.0}
for {set row 1} {$row < $count} {incr row} {
  lappend bases [on_grid [expr {[lindex $bases end] + [lindex $tops [expr {$row - 1}]] + 2.0}]]
}
puts "buffer: rows at $bases um"
set right [place_rows $bases]
lassign [route_rows $right] spines placed tops
puts "buffer: [llength $rows::pins] stubs, [dict size $spines] spines"

# Draw the cell
make_cells
load dac10_buffer -silent
draw_routes $placed $spines

# Label every port and inner net on its lowest track
set index 0
foreach net [concat $ports $inner] {
  set found 0
  dict for {row tracks} $placed {
    if {[dict exists $tracks $net]} {
      lassign [dict get $tracks $net] slot low high yc width
      box values [um [expr {$low + 0.1}]] [um [expr {$yc - 0.2}]] [um [expr {$low + 0.5}]] [um [expr {$yc + 0.2}]]
      label $net c metal3
      set found 1
      break
    }
  }
  if {!$found} {
    puts "buffer: no track for $net"
  }
  incr index
  if {$index <= [llength $ports]} {
    port make $index
  }
}

# Write the GDS alone, since a .mag left here would be loaded and drawn over
select top cell
puts "buffer: [expr {[box width] * 0.005}] by [expr {[box height] * 0.005}] um"
gds write dac10_buffer.gds
puts "buffer: wrote [file join [pwd] dac10_buffer.gds]"
quit -noprompt
