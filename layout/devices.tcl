proc um {v} { return [format %.3fum $v] }
proc rect {layer x0 y0 x1 y1} {
  box [um $x0] [um $y0] [um $x1] [um $y1]
  paint $layer
}
proc via {layer x y} {
  set lower [dict get {via1 metal1 via2 metal2 via3 metal3 via4 metal4} $layer]
  set upper [dict get {via1 metal2 via2 metal3 via3 metal4 via4 metal5} $layer]
  rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# generator geometry, relative to the top of the active area
# Below 0.3 um the generator widens the active at the contacts and moves them.
proc geometry {w l} {
  if {$w < 0.3} {
    return [dict create pitch [expr {$l + 0.44}] top 0.05 col_low -0.23 col_high -0.07 pad_low 0.075 pad_high 0.235 height 0.3]
  }
  return [dict create pitch [expr {$l + 0.38}] top [expr {$w / 2.0 - 0.095}] col_low [expr {0.07 - $w}] \
    col_high -0.07 pad_low 0.14 pad_high 0.30 height $w]
}

# pins: dict channel -> list of {net x y_pin}
set pins [dict create]
proc pin {channel net x y} {
  global pins
  dict lappend pins $channel [list $net $x $y]
}

# one generated cell for each size, under a name that says it
# The generator names a cell by a short hash of its parameters, and a second size with the same
# hash is drawn into the first cell; a unique name avoids that.
set generated [dict create]
proc generate {model w l nf} {
  global generated
  set name [string map {. p} ${model}_w${w}_l${l}_nf${nf}]
  if {![dict exists $generated $name]} {
    set device [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf guard 0 topc 1 botc 0 \
      viasrc 0 viadrn 0 viagate 0]
    cellname rename $device $name
    dict set generated $name 1
  }
  return $name
}

# place one device with its active top at y_top, left active edge at x_left; returns its right edge
proc place {kind w l nf x_left y_top sd_channel gate_channel columns gates name} {
  set g [geometry $w $l]
  set p [dict get $g pitch]
  set width [expr {$nf * $p + 0.3}]
  set x0 [expr {$x_left + $width / 2.0}]
  set y0 [expr {$y_top - [dict get $g top]}]
  set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
  set device [generate $model $w $l $nf]
  box 0 0 0 0
  getcell $device child 0 0 parent [um $x0] [um $y0]
  identify $name
  for {set i 0} {$i <= $nf} {incr i} {
    set x [expr {$x0 + ($i - $nf / 2.0) * $p}]
    pin $sd_channel [lindex $columns $i] $x [expr {$y_top + [dict get $g col_low]}]
  }
  for {set i 0} {$i < $nf} {incr i} {
    set x [expr {$x0 + ($i + 0.5 - $nf / 2.0) * $p}]
    set net [lindex $gates [expr {min($i, [llength $gates] - 1)}]]
    pin $gate_channel $net $x [expr {$y_top + [dict get $g pad_low]}]
  }
  return [expr {$x_left + $width}]
}

# metal1 from each pin of a net in a channel to the net's track, with a via1 there; returns the
# pins' x
proc drop_pins {channel net y_track} {
  global pins
  set xs {}
  foreach entry [dict get $pins $channel] {
    lassign $entry pin_net x y_pin
    if {$pin_net ne $net} continue
    rect metal1 [expr {$x - 0.13}] [expr {min($y_pin, $y_track - 0.15)}] [expr {$x + 0.13}] [expr {max($y_pin, $y_track + 0.15)}]
    via via1 $x $y_track
    lappend xs $x
  }
  return $xs
}
