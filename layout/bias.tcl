# Constant-gm bias generator, drawn with the kit's device generators and wired by hand.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/bias.tcl

set cell bias
load $cell

# sizes from the schematic: finger width, length
set core_n_w 4.0;      set core_n_l 2.0
set core_p_w 2.0;      set core_p_l 2.0
set kick_pull_w 0.15;  set kick_pull_l 10.0
set kick_hold_w 1.0;   set kick_hold_l 2.0
set start_w 0.5;       set start_l 1.0
set inverter_p_w 0.5;       set inverter_n_w 0.3
set gate_n_w 0.5;      set gate_p_w 0.5;      set park_w 0.3
set switch_l 0.13
set mirror_w 1.0;      set mirror_l 2.0
set resistor_w 0.5;         set resistor_l 27.5

# rows, bottom up: {kind {device ...}}
# device: {name model w l {net of each contact column} {net of each gate finger}}
set rows [list \
  [list n [list \
    [list M6 nmos $kick_hold_w $kick_hold_l {vss kick} {nbias}] \
    [list M2a nmos $core_n_w $core_n_l {rsource pbias rsource} {nbias nbias}] \
    [list M1 nmos $core_n_w $core_n_l {vss nbias} {nbias}] \
    [list M2b nmos $core_n_w $core_n_l {rsource pbias rsource} {nbias nbias}] \
    [list M7 nmos $start_w $start_l {nbias pbias} {kick}] \
    [list M9 nmos $inverter_n_w $switch_l {vss speed_b} {speed}] \
    [list M10 nmos $gate_n_w $switch_l {pbias pswitched} {speed}] ]] \
  [list p [list \
    [list M5 pmos $kick_pull_w $kick_pull_l {vdd kick} {vss}] \
    [list M34 pmos $core_p_w $core_p_l {nbias vdd pbias} {pbias pbias}] \
    [list M13to16 pmos $mirror_w $mirror_l {iopamp vdd ipreamp vdd iopamp vdd ipreamp vdd iopamp} \
       {pswitched pswitched pbias pswitched pbias pswitched pswitched pswitched}] \
    [list M8 pmos $inverter_p_w $switch_l {vdd speed_b} {speed}] \
    [list M11 pmos $gate_p_w $switch_l {pbias pswitched} {speed_b}] \
    [list M12 pmos $park_w $switch_l {vdd pswitched} {speed}] ]] ]

set ports {speed iopamp ipreamp vdd vss}

set device_gap 0.8
set row_gap 1.2
set track_pitch 0.6
set spine_pitch 0.7

source [file join [file dirname [info script]] devices.tcl]

proc nets_of {channel} {
  global pins
  set nets {}
  foreach entry [dict get $pins $channel] {
    set net [lindex $entry 0]
    if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
  }
  return $nets
}

# stack the rows: substrate tap, contact channel, devices, gate channel
set y 0.0
set row_index 0
set taps {}
set channels {}
set x_right 0.0
foreach row $rows {
  lassign $row kind devices
  set tap_y $y
  set max_height 0.0
  foreach device $devices {
    set height [dict get [geometry [lindex $device 2] [lindex $device 3]] height]
    set max_height [expr {max($max_height, $height)}]
  }
  # count the nets of each channel first: place in a scratch pass
  set sd_nets {}
  set gate_nets {}
  foreach device $devices {
    foreach net [lindex $device 4] { if {[lsearch -exact $sd_nets $net] < 0} { lappend sd_nets $net } }
    foreach net [lindex $device 5] { if {[lsearch -exact $gate_nets $net] < 0} { lappend gate_nets $net } }
  }
  set sd_top [expr {$tap_y + 0.6 + [llength $sd_nets] * $track_pitch}]
  set y_top [expr {$sd_top + 0.3 + $max_height}]
  set x 0.0
  foreach device $devices {
    lassign $device name model w l columns gates
    set nf [expr {[llength $columns] - 1}]
    set x [place [string index $model 0] $w $l $nf $x $y_top sd$row_index gate$row_index $columns $gates $name]
    set x [expr {$x + $::device_gap}]
  }
  set x_right [expr {max($x_right, $x)}]
  lappend channels [list sd$row_index $sd_nets [expr {$tap_y + 0.6 + ([llength $sd_nets] - 0.5) * $track_pitch}] -1]
  lappend channels [list gate$row_index $gate_nets [expr {$y_top + 0.75}] 1]
  lappend taps [list $kind $tap_y $x [expr {$y_top + 0.75 + [llength $gate_nets] * $track_pitch}]]
  set y [expr {$y_top + 0.75 + [llength $gate_nets] * $track_pitch + $row_gap}]
  incr row_index
}

# spines: one metal3 column a net
set spine_nets $ports
foreach channel $channels {
  foreach net [lindex $channel 1] {
    if {[lsearch -exact $spine_nets $net] < 0} { lappend spine_nets $net }
  }
}
set spine_x [dict create]
set spine_y [dict create]
# The spines run on metal3 over the right-hand end of the rows, which use metal1 and metal2 only.
set i 0
set spine_left [expr {$x_right - [llength $spine_nets] * $spine_pitch}]
foreach net $spine_nets {
  dict set spine_x $net [expr {$spine_left + $i * $spine_pitch}]
  dict set spine_y $net {}
  incr i
}
proc to_spine {net x y {layer metal2}} {
  global spine_x spine_y
  set xs [dict get $spine_x $net]
  if {$layer eq "metal4"} {
    via via2 $x $y
    via via3 $x $y
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via3 $xs $y
  } else {
    via via2 $xs $y
  }
  rect $layer [expr {min($x, $xs) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xs) + 0.15}] [expr {$y + 0.15}]
  dict lappend spine_y $net $y
}

# tracks: each pin runs on metal1 to its net's track, every track to its spine
foreach channel $channels {
  lassign $channel name nets y_first direction
  set k 0
  foreach net $nets {
    set y_track [expr {$y_first + $direction * $k * $track_pitch}]
    set xs [drop_pins $name $net $y_track]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y_track - 0.15}] \
      [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y_track + 0.15}]
    to_spine $net [tcl::mathfunc::min {*}$xs] $y_track
    incr k
  }
}

# body ties: a tap strip under each row, n wells over the p rows
foreach tap $taps {
  lassign $tap kind y x_end y_end
  set x_end [expr {$x_end - $device_gap}]
  if {$kind eq "n"} {
    rect psd 0 [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    rect psc 0.07 [expr {$y - 0.08}] [expr {$x_end - 0.07}] [expr {$y + 0.08}]
    set net vss
  } else {
    rect nwell -0.4 [expr {$y - 0.6}] [expr {$x_end + 0.4}] [expr {$y_end - 0.3}]
    rect nsd 0 [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    rect nsc 0.07 [expr {$y - 0.08}] [expr {$x_end - 0.07}] [expr {$y + 0.08}]
    set net vdd
  }
  rect metal1 0.02 [expr {$y - 0.13}] [expr {$x_end - 0.02}] [expr {$y + 0.13}]
  via via1 [expr {$x_end - 0.2}] $y
  to_spine $net [expr {$x_end - 0.2}] $y
}

# source resistor, right of the spines, with its guard ring on vss
set spine_right $x_right
set resistor [magic::gencell_makecell sg13g2::rppd w $resistor_w l $resistor_l bar 0]
set resistor_x [expr {$spine_right + 2.0}]
set resistor_y [expr {$resistor_l / 2.0 + 1.0}]
box 0 0 0 0
getcell $resistor child 0 0 parent [um $resistor_x] [um $resistor_y]
identify R1
# The generator's metal2 terminal pads are below the minimum area; the metal2 leads cover them.
# Leads reach the spines on metal4, over the ends of the channel tracks.
set end [expr {$resistor_l / 2.0 + 0.24}]
set lead_x [expr {$resistor_x - 1.4}]
foreach {net dy} [list rsource $end vss [expr {-$end}]] {
  rect metal2 [expr {$lead_x - 0.15}] [expr {$resistor_y + $dy - 0.15}] [expr {$resistor_x + 0.18}] [expr {$resistor_y + $dy + 0.15}]
  to_spine $net $lead_x [expr {$resistor_y + $dy}] metal4
}
rect metal1 [expr {$resistor_x - 0.89}] [expr {$resistor_y - 0.3}] [expr {$resistor_x - 0.63}] [expr {$resistor_y + 0.3}]
via via1 [expr {$resistor_x - 0.76}] $resistor_y
rect metal2 [expr {$lead_x - 0.15}] [expr {$resistor_y - 0.15}] [expr {$resistor_x - 0.76}] [expr {$resistor_y + 0.15}]
to_spine vss $lead_x $resistor_y metal4

# spines and port labels
dict for {net ys} $spine_y {
  set xs [dict get $spine_x $net]
  set low [tcl::mathfunc::min {*}$ys]
  set high [tcl::mathfunc::max {*}$ys]
  rect metal3 [expr {$xs - 0.15}] [expr {$low - 0.15}] [expr {$xs + 0.15}] [expr {max($high + 0.15, $low + 0.6)}]
}
foreach net $ports {
  set xs [dict get $spine_x $net]
  set low [tcl::mathfunc::min {*}[dict get $spine_y $net]]
  box [um [expr {$xs - 0.1}]] [um $low] [um [expr {$xs + 0.1}]] [um [expr {$low + 0.2}]]
  label $net c metal3
  port make
}

select top cell
drc check
drc catchup
drc count total
puts [drc listall why]
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
