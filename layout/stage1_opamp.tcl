# Stage-1 op-amp with its CMFB capacitors and switches, drawn with the kit's device generators
# and wired by hand.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/stage1_opamp.tcl

set cell stage1_opamp
load $cell

# sizes from the schematic: finger width, length, fingers (of a side, for a pair)
set tail_w 1.0;        set tail_l 0.13
set tail_fingers 51;   set cmfb_tail_fingers 21
set reference_fingers 4;       set replica_tail_fingers 6
set pair_w 4.0;        set pair_l 0.2;            set pair_fingers 8
set replica_w 4.0;     set replica_l 0.2
set cascode_w 4.0;     set cascode_l 0.3;         set cascode_fingers 12
set replica_cascode_fingers 2
set pcascode_w 10.0;   set pcascode_l 0.5;        set pcascode_fingers 24
set load_w 20.0;       set load_l 1.0;            set load_fingers 24
set replica_fingers 4
set bias_diode_w 0.3;  set bias_diode_l 0.75
set bias_sink_w 0.4;   set bias_sink_l 0.13
set shifter_w 8.0;     set shifter_l 1.0
set shifter_reference_w 0.4;   set shifter_reference_l 0.18
set shifter_source_w 0.3;      set shifter_source_l 0.75;  set shifter_source_fingers 3
set booster_tail_w 1.0;        set booster_tail_l 0.13;    set booster_tail_fingers 3
set booster_pair_w 2.0;        set booster_pair_l 1.0
set booster_top_w 8.0;         set booster_top_l 0.4
set booster_mirror_w 2.0;      set booster_mirror_l 0.5
set amplify_inverter_n_w 2.0;  set amplify_inverter_p_w 4.0
set reset_inverter_n_w 0.5;    set reset_inverter_p_w 1.0;    set switch_l 0.13
# switch widths, n and p: refresh (R, B), output side (A), CMFB side (C)
set refresh_n_w 1.2;   set refresh_p_w 2.4
set output_n_w 3.0;    set output_p_w 6.0
set cmfb_n_w 1.0;      set cmfb_p_w 4.0
set short_n_w 1.0;     set short_p_w 2.0
set cap_w 5.0;         set cap_l 5.0

# The p cascodes and loads split over two rows of a b b a units, the n cascodes over one.
foreach {count multiple} [list $pcascode_fingers 4 $load_fingers 2 $cascode_fingers 2 \
    $reference_fingers 2 $replica_tail_fingers 2 [expr {$tail_fingers + $cmfb_tail_fingers}] 4] {
  if {$count % $multiple} { error "$count fingers do not split into groups of $multiple" }
}

set ports {inp inn outp outn amplify reset ibias vcm vdd vss}
# inner nets that the benches probe
set probes {cmfb c1t c1b c2t c2b gna gnb xsa xsb s}

set device_gap 0.8
# the pair's dummies sit at the least active spacing that leaves room for the metal1 columns
set dummy_gap 0.3
set well_gap 4.0
set row_gap 1.2
set track_pitch 0.6
set spine_pitch 0.6

# drain columns alternate a, b, a, ... with the shared source between, so each side's fingers
# share one centroid: columns a S b S b S a ... for 2 n fingers
proc centroid_columns {a b shared n} {
  set columns {}
  for {set i 0} {$i <= 2 * $n} {incr i} {
    if {$i % 2} { lappend columns $shared } else { lappend columns [expr {($i / 2) % 2 ? $b : $a}] }
  }
  return $columns
}
proc centroid_gates {a b n} {
  set gates {}
  for {set f 0} {$f < 2 * $n} {incr f} {
    set j [expr {($f % 2 ? $f + 1 : $f) / 2}]
    lappend gates [expr {$j % 2 ? $b : $a}]
  }
  return $gates
}
# two-finger units in the order a b b a, for pairs that share no net
proc unit_pairs {name kind w l units source_a drain_a gate_a source_b drain_b gate_b} {
  set devices {}
  for {set i 0} {$i < 2 * $units} {incr i} {
    if {($i % 4 == 0) || ($i % 4 == 3)} {
      lappend devices [list ${name}1_$i $kind $w $l [list $source_a $drain_a $source_a] [list $gate_a]]
    } else {
      lappend devices [list ${name}2_$i $kind $w $l [list $source_b $drain_b $source_b] [list $gate_b]]
    }
  }
  return $devices
}
proc alternate {a b n} {
  set columns {}
  for {set i 0} {$i <= $n} {incr i} { lappend columns [expr {$i % 2 ? $b : $a}] }
  return $columns
}
proc repeat {net n} { return [lrepeat $n $net] }

# tail rows: MT and MTC share the tail node, with MR in the middle of one row and MTR in the
# middle of the other; the CMFB fingers spread evenly over each row
proc tail_row {reference reference_fingers s_fingers cmfb_fingers} {
  set side [expr {$s_fingers / 4}]
  set drains [concat [repeat s $side] [repeat $reference [expr {$reference_fingers / 2}]] \
    [repeat s [expr {$s_fingers / 2 - $side}]]]
  set columns {}
  foreach drain $drains { lappend columns vss $drain }
  lappend columns vss
  set gates [repeat ibias [expr {2 * [llength $drains]}]]
  set on_s {}
  for {set f 0} {$f < [llength $gates]} {incr f} {
    if {[lindex $columns [expr {$f | 1}]] eq "s"} { lappend on_s $f }
  }
  set step [expr {double([llength $on_s]) / $cmfb_fingers}]
  for {set k 0} {$k < $cmfb_fingers} {incr k} {
    lset gates [lindex $on_s [expr {int(($k + 0.5) * $step)}]] cmfb
  }
  return [list $columns $gates]
}
set tail_s_fingers [expr {($tail_fingers + $cmfb_tail_fingers) / 2}]
set cmfb_lower [expr {$cmfb_tail_fingers / 2}]
lassign [tail_row sr $reference_fingers $tail_s_fingers $cmfb_lower] tail_lower_columns tail_lower_gates
lassign [tail_row sq $replica_tail_fingers [expr {$tail_fingers + $cmfb_tail_fingers - $tail_s_fingers}] \
  [expr {$cmfb_tail_fingers - $cmfb_lower}]] tail_upper_columns tail_upper_gates

# switches: {name drain n-gate p-gate source size}, each an n and a p device
set switches {
  S1R c1t amplifyb amplify vcm refresh   S1B c1b amplifyb amplify ibias refresh
  S1A c1t amplify amplifyb outp output   S1C c1b amplify amplifyb cmfb cmfb
  S2R c2t amplifyb amplify vcm refresh   S2B c2b amplifyb amplify ibias refresh
  S2A c2t amplify amplifyb outn output   S2C c2b amplify amplifyb cmfb cmfb
}
set n_switches {}
set p_switches {}
foreach {name drain gate_n gate_p source size} $switches {
  lappend n_switches [list ${name}n nmos [set ${size}_n_w] $switch_l [list $source $drain] [list $gate_n]]
  lappend p_switches [list ${name}p pmos [set ${size}_p_w] $switch_l [list $source $drain] [list $gate_p]]
}

# rows, bottom up: {kind {device ...}}; kind p_isolated gives each device its own well on its source
# device: {name model w l {net of each contact column} {net of each gate finger} ?gap after?}
# The tail takes two rows under the pair, the shifters and booster mirrors between the booster and the
# cascodes, and the clocked switches at the top, beside the capacitors and away from the boosters.
# The p cascodes and the loads take two rows each, each row a common centroid of its own.
set rows [list \
  [list n [list \
    [list MOTA nmos $booster_tail_w $booster_tail_l [alternate vss ta $booster_tail_fingers] {ibias}] \
    [list MT_MTC_MR nmos $tail_w $tail_l $tail_lower_columns $tail_lower_gates] \
    [list MOTB nmos $booster_tail_w $booster_tail_l [alternate vss tb $booster_tail_fingers] {ibias}] ]] \
  [list n [list \
    [list MPBN nmos $bias_sink_w $bias_sink_l {vss vpc} {ibias}] \
    [list MT_MTC_MTR nmos $tail_w $tail_l $tail_upper_columns $tail_upper_gates] ]] \
  [list n [list \
    [list MRI nmos $replica_w $replica_l {sr ibias} {vcm}] \
    [list MIR nmos $replica_w $replica_l {sq xr} {vcm}] \
    [list MCR nmos $cascode_w $cascode_l [alternate xr vbp $replica_cascode_fingers] {xsr}] \
    [list MDL nmos $pair_w $pair_l {vss vss} {vss} $dummy_gap] \
    [list M1_M2 nmos $pair_w $pair_l [centroid_columns xa xb s $pair_fingers] [centroid_gates inp inn $pair_fingers] \
      $dummy_gap] \
    [list MDR nmos $pair_w $pair_l {vss vss} {vss}] ]] \
  [list n [list \
    [list MO1A nmos $booster_pair_w $booster_pair_l {ta ka} {xsa}] \
    [list MO5A nmos $booster_top_w $booster_top_l {ka gna} {xsa}] \
    [list MO6A nmos $booster_top_w $booster_top_l {da ja} {xsr}] \
    [list MO2A nmos $booster_pair_w $booster_pair_l {ja ta} {xsr}] \
    [list MO2B nmos $booster_pair_w $booster_pair_l {tb jb} {xsr}] \
    [list MO6B nmos $booster_top_w $booster_top_l {jb db} {xsr}] \
    [list MO5B nmos $booster_top_w $booster_top_l {gnb kb} {xsb}] \
    [list MO1B nmos $booster_pair_w $booster_pair_l {kb tb} {xsb}] ]] \
  [list p_isolated [list \
    [list MSA pmos $shifter_w $shifter_l {xsa vss} {xa}] \
    [list MSR pmos $shifter_reference_w $shifter_reference_l {xsr vss} {s}] \
    [list MSB pmos $shifter_w $shifter_l {xsb vss} {xb}] ]] \
  [list p [list \
    [list MO3A_MO4A pmos $booster_mirror_w $booster_mirror_l {gna vdd da} {da da}] \
    [list MSAS pmos $shifter_source_w $shifter_source_l [alternate vdd xsa $shifter_source_fingers] {vpc}] \
    [list MSRS pmos $shifter_source_w $shifter_source_l [alternate vdd xsr $shifter_source_fingers] {vpc}] \
    [list MPB pmos $bias_diode_w $bias_diode_l {vdd vpc} {vpc}] \
    [list MSBS pmos $shifter_source_w $shifter_source_l [alternate vdd xsb $shifter_source_fingers] {vpc}] \
    [list MO3B_MO4B pmos $booster_mirror_w $booster_mirror_l {db vdd gnb} {db db}] ]] \
  [list n [unit_pairs MC nmos $cascode_w $cascode_l [expr {$cascode_fingers / 2}] xa outn gna xb outp gnb]] \
  [list p [unit_pairs MPCU pmos $pcascode_w $pcascode_l [expr {$pcascode_fingers / 4}] ya outn vpc yb outp vpc]] \
  [list p [concat \
    [unit_pairs MPCL pmos $pcascode_w $pcascode_l [expr {$pcascode_fingers / 4}] ya outn vpc yb outp vpc] \
    [list [list MPCR pmos $pcascode_w $pcascode_l [alternate yr vbp $replica_fingers] [list vpc]]]]] \
  [list p [list \
    [list MPL1_MPL2_lower pmos $load_w $load_l [centroid_columns ya yb vdd [expr {$load_fingers / 2}]] [list vbp]] \
    [list MPLR pmos $load_w $load_l [alternate yr vdd $replica_fingers] [list vbp]] ]] \
  [list p [list \
    [list MPL1_MPL2_upper pmos $load_w $load_l [centroid_columns ya yb vdd [expr {$load_fingers / 2}]] [list vbp]] ]] \
  [list n [concat [list \
    [list MIRN nmos $reset_inverter_n_w $switch_l {vss resetb} {reset}] \
    [list MIAN nmos $amplify_inverter_n_w $switch_l {vss amplifyb} {amplify}] \
    [list SSHn nmos $short_n_w $switch_l {outp outn} {reset}] ] $n_switches]] \
  [list p [concat [list \
    [list MIRP pmos $reset_inverter_p_w $switch_l {vdd resetb} {reset}] \
    [list MIAP pmos $amplify_inverter_p_w $switch_l {vdd amplifyb} {amplify}] \
    [list SSHp pmos $short_p_w $switch_l {outp outn} {resetb}] ] $p_switches]] ]

# spine order, left to right; "|" leaves a wider gap
# The a and b nets mirror about the middle so that each sees the same neighbours; the clocks keep
# to the far side behind the supplies.
set spine_order {
  vcm ibias inp inn s sr sq xr vbp yr vpc |
  outp ya gna da ka ja xa xsa ta | xsr | tb xsb xb jb kb db gnb yb outn |
  cmfb c1t c1b c2t c2b | vss vdd | reset resetb amplify amplifyb
}

source [file join [file dirname [info script]] devices.tcl]

proc unique {values} {
  set result {}
  foreach value $values { if {[lsearch -exact $result $value] < 0} { lappend result $value } }
  return $result
}

proc gap_after {device gap} {
  return [expr {[llength $device] > 6 ? [lindex $device 6] : $gap}]
}
proc row_width {devices gap} {
  set width [expr {-[gap_after [lindex $devices end] $gap]}]
  foreach device $devices {
    lassign $device name model w l columns
    set width [expr {$width + ([llength $columns] - 1) * [dict get [geometry $w $l] pitch] + 0.3 + [gap_after $device $gap]}]
  }
  return $width
}
set row_right 0.0
foreach row $rows {
  lassign $row kind devices
  set gap [expr {$kind eq "p_isolated" ? $well_gap : $device_gap}]
  set row_right [expr {max($row_right, [row_width $devices $gap])}]
}
set x_right [expr {$row_right + 1.3}]

# stack the rows, right-aligned: body tap, contact channel, devices, gate channel
set y 0.0
set row_index 0
set taps {}
set wells {}
set channels {}
set row_extents {}
foreach row $rows {
  lassign $row kind devices
  set tap_y $y
  set max_height 0.0
  set sd_nets {}
  set gate_nets {}
  foreach device $devices {
    lassign $device name model w l columns gates
    set max_height [expr {max($max_height, [dict get [geometry $w $l] height])}]
    set sd_nets [unique [concat $sd_nets $columns]]
    set gate_nets [unique [concat $gate_nets $gates]]
  }
  set sd_top [expr {$tap_y + 0.6 + [llength $sd_nets] * $track_pitch}]
  set y_top [expr {$sd_top + 0.3 + $max_height}]
  set gate_top [expr {$y_top + 0.75 + [llength $gate_nets] * $track_pitch}]
  set gap [expr {$kind eq "p_isolated" ? $well_gap : $device_gap}]
  set x [expr {$row_right - [row_width $devices $gap]}]
  set x_start $x
  foreach device $devices {
    lassign $device name model w l columns gates
    set nf [expr {[llength $columns] - 1}]
    set x_left $x
    set x [place [string index $model 0] $w $l $nf $x $y_top sd$row_index gate$row_index $columns $gates $name]
    # an isolated well's tap joins its source track in the contact channel
    if {$kind eq "p_isolated"} {
      lappend taps [list p {} $tap_y $x_left [expr {$x + 0.8}]]
      pin sd$row_index [lindex $columns 0] [expr {$x + 0.5}] $tap_y
      lappend wells [list [expr {$x_left - 0.5}] [expr {$tap_y - 0.6}] [expr {$x + 1.3}] [expr {$gate_top - 0.3}]]
    }
    set x [expr {$x + [gap_after $device $gap]}]
  }
  set x [expr {$x - [gap_after [lindex $devices end] $gap]}]
  lappend channels [list sd$row_index $sd_nets [expr {$tap_y + 0.6 + ([llength $sd_nets] - 0.5) * $track_pitch}] -1]
  lappend channels [list gate$row_index $gate_nets [expr {$y_top + 0.75}] 1]
  if {$kind ne "p_isolated"} {
    lappend taps [list $kind [expr {$kind eq "n" ? "vss" : "vdd"}] $tap_y $x_start $x]
  }
  # tall rows get a second tap strip above, for the 20 um latch-up distance; a p row's well
  # reaches 0.6 um past it
  if {$kind eq "n" && $max_height > 10.0} {
    lappend taps [list n vss [expr {$gate_top + 0.3}] $x_start $x]
    set gate_top [expr {$gate_top + 0.9}]
  }
  if {$kind eq "p" && $max_height > 10.0} {
    lappend taps [list p vdd [expr {$gate_top + 0.3}] $x_start $x]
    set gate_top [expr {$gate_top + 1.2}]
  }
  if {$kind eq "p"} {
    lappend wells [list [expr {$x_start - 0.5}] [expr {$tap_y - 0.6}] [expr {$x + 0.5}] [expr {$gate_top - 0.3}]]
  }
  lappend row_extents [list $x_start $gate_top]
  set y [expr {$gate_top + $row_gap}]
  incr row_index
}
set y_rows $y

# spines: one metal3 column for each net that leaves a channel
set uses [dict create]
foreach channel $channels { foreach net [lindex $channel 1] { dict incr uses $net } }
foreach net [concat $ports $probes vss vdd] { dict incr uses $net 2 }
foreach net {outp outn cmfb c1t c1b c2t c2b} { dict incr uses $net 2 }
set spine_nets {}
foreach net [concat $spine_order [dict keys $uses]] {
  if {$net eq "|" || ([dict exists $uses $net] && [dict get $uses $net] > 1)} {
    if {$net eq "|" || [lsearch -exact $spine_nets $net] < 0} { lappend spine_nets $net }
  }
}
set spine_x [dict create]
set spine_y [dict create]
# The spines run on metal3 over the right-hand ends of the rows, which use metal1 and metal2 only.
set spine_width 0.0
foreach net $spine_nets {
  set spine_width [expr {$spine_width + ($net eq "|" ? 2 : 1) * $spine_pitch}]
}
set xs [expr {$x_right - $spine_width}]
foreach net $spine_nets {
  if {$net eq "|"} { set xs [expr {$xs + 2 * $spine_pitch}]; continue }
  set xs [expr {$xs + $spine_pitch}]
  dict set spine_x $net $xs
  dict set spine_y $net {}
}
set spine_right [expr {$xs + $spine_pitch}]
proc to_spine {net x y {layer metal2}} {
  global spine_x spine_y
  set xs [dict get $spine_x $net]
  if {$layer eq "metal4"} {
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
    if {[dict exists $spine_x $net]} {
      rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y_track - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y_track + 0.15}]
      to_spine $net [tcl::mathfunc::min {*}$xs] $y_track
    } else {
      set low [tcl::mathfunc::min {*}$xs]
      set high [expr {max([tcl::mathfunc::max {*}$xs], $low + 0.4)}]
      rect metal2 [expr {$low - 0.15}] [expr {$y_track - 0.15}] [expr {$high + 0.15}] [expr {$y_track + 0.15}]
    }
    incr k
  }
}

# body ties: a tap strip under each row or isolated device, n wells over the p devices
foreach tap $taps {
  lassign $tap kind net y x_start x_end
  if {$kind eq "n"} {
    rect psd $x_start [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    rect psc [expr {$x_start + 0.07}] [expr {$y - 0.08}] [expr {$x_end - 0.07}] [expr {$y + 0.08}]
  } else {
    rect nsd $x_start [expr {$y - 0.15}] $x_end [expr {$y + 0.15}]
    rect nsc [expr {$x_start + 0.07}] [expr {$y - 0.08}] [expr {$x_end - 0.07}] [expr {$y + 0.08}]
  }
  rect metal1 [expr {$x_start + 0.02}] [expr {$y - 0.13}] [expr {$x_end - 0.02}] [expr {$y + 0.13}]
  if {$net ne ""} {
    via via1 [expr {$x_end - 0.2}] $y
    to_spine $net [expr {$x_end - 0.2}] $y
  }
}
foreach well $wells { rect nwell {*}$well }

# CMFB capacitors: a 2 x 2 block, each pair on a diagonal, left of the narrow top rows and above
# every row that reaches under it: {name top bottom column row}
# The top plate leaves on TopMetal1 past the metal5 plate to its own metal5 island; both plates
# reach the spines on metal4, the right column's leads 0.6 um inside the left column's.
set cap_unit [expr {$cap_w + 4.7}]
set block_right [expr {2 * $cap_unit + 1.2}]
set block_bottom 0.0
foreach extent $row_extents {
  lassign $extent x_start top
  if {$x_start < $block_right + 1.5} { set block_bottom [expr {max($block_bottom, $top + 1.5)}] }
}
foreach {name top bottom column row} {CC1 cmfb outp 0 0  CS1 c1b c1t 1 0  CS2 c2b c2t 0 1  CC2 cmfb outn 1 1} {
  set cap_x [expr {3.5 + 0.6 + $cap_w / 2.0 + $column * ($cap_unit + 1.2)}]
  set cap_y [expr {$block_bottom + $cap_l / 2.0 + 0.6 + $row * ($cap_l + 2.7)}]
  set capacitor [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_l]
  box 0 0 0 0
  getcell $capacitor child 0 0 parent [um $cap_x] [um $cap_y]
  identify $name
  set plate_left [expr {$cap_x - $cap_w / 2.0 - 0.6}]
  # bottom plate, through a metal5 tab left of the plate
  set y_bottom [expr {$cap_y - 1.5 + 0.6 * $column}]
  set tab [expr {$plate_left - 1.0}]
  rect metal5 [expr {$tab - 0.3}] [expr {$y_bottom - 0.3}] [expr {$plate_left + 0.3}] [expr {$y_bottom + 0.3}]
  via via4 $tab $y_bottom
  to_spine $bottom $tab $y_bottom metal4
  # top plate
  set island [expr {$plate_left - 2.6}]
  set y_top [expr {$cap_y + 1.4 - 0.6 * $column}]
  rect metal6 [expr {$island - 0.9}] [expr {$y_top - 0.9}] [expr {$cap_x - $cap_w / 2.0 + 0.9}] [expr {$y_top + 0.9}]
  rect metal5 [expr {$island - 0.9}] [expr {$y_top - 0.9}] [expr {$island + 0.9}] [expr {$y_top + 0.9}]
  rect via5 [expr {$island - 0.31}] [expr {$y_top - 0.31}] [expr {$island + 0.31}] [expr {$y_top + 0.31}]
  via via4 $island $y_top
  to_spine $top $island $y_top metal4
}

# spines, port labels and probe labels
dict for {net ys} $spine_y {
  set xs [dict get $spine_x $net]
  set low [tcl::mathfunc::min {*}$ys]
  set high [tcl::mathfunc::max {*}$ys]
  rect metal3 [expr {$xs - 0.15}] [expr {$low - 0.15}] [expr {$xs + 0.15}] [expr {max($high + 0.15, $low + 0.6)}]
}
foreach net [concat $ports $probes] {
  set xs [dict get $spine_x $net]
  set low [tcl::mathfunc::min {*}[dict get $spine_y $net]]
  box [um [expr {$xs - 0.1}]] [um $low] [um [expr {$xs + 0.1}]] [um [expr {$low + 0.2}]]
  label $net c metal3
  if {[lsearch -exact $ports $net] >= 0} { port make }
}

select top cell
drc check
drc catchup
drc count total
puts [drc listall why]
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
