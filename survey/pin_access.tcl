proc require_env {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
  return $::env($name)
}

proc env_or {name fallback} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $fallback
}

proc require_file {path} {
  if {![file readable $path]} {
    error "cannot read $path"
  }
  return $path
}

# copy of a lef without the macros named in skip
proc write_lef_without {source target skip} {
  set input [open $source r]
  set lines [split [read $input] "\n"]
  close $input
  set kept {}
  set names {}
  set dropping ""
  foreach line $lines {
    if {$dropping ne ""} {
      if {[regexp "^END\\s+[string map {. \\.} $dropping]\\s*$" $line]} {
        set dropping ""
      }
      continue
    }
    if {[regexp {^MACRO\s+(\S+)} $line -> name]} {
      if {[dict exists $skip $name]} {
        set dropping $name
        continue
      }
      lappend names $name
    }
    lappend kept $line
  }
  set output [open $target w]
  puts -nonewline $output [join $kept "\n"]
  close $output
  return $names
}

proc find_site {db name} {
  foreach lib [$db getLibs] {
    set site [$lib findSite $name]
    if {$site ne "NULL" && $site ne ""} {
      return $site
    }
  }
  return ""
}

proc is_signal {mterm} {
  return [expr {[$mterm getSigType] ni {POWER GROUND}}]
}

proc access_point_tally {block} {
  set tally [dict create]
  foreach point [$block getAccessPoints] {
    dict incr tally [$point getMPin]
  }
  return $tally
}

# inputs
set flow_home [require_env FLOW_HOME]
set pdk_root [require_env PDK_ROOT]
set platform $flow_home/platforms/sky130hd
set tech_lef [require_file $platform/lef/sky130_fd_sc_hd.tlef]
set cell_lef [require_file $platform/lef/sky130_fd_sc_hd_merged.lef]
set tracks_tcl [require_file $platform/make_tracks.tcl]
set extra_lef [require_file $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef]
set work [env_or PIN_ACCESS_WORK build/survey-access]
set committed [env_or PIN_ACCESS_REPORT reports/sky130_fd_sc_hd_pin_access.txt]
set check [expr {[env_or PIN_ACCESS_CHECK 0] eq "1"}]
if {$check} {
  set input [open [require_file $committed] r]
  set committed_text [read $input]
  close $input
}
set min_layer met1
set max_layer met5
set gap_sites 4
set row_sites 600
set orient_names {R0 N MY FN MX FS R180 S}

file mkdir $work
set_thread_count 1

# libraries
read_lef $tech_lef
read_lef $cell_lef
set db [ord::get_db]
set tech [$db getTech]
set platform_names [dict create]
foreach lib [$db getLibs] {
  foreach master [$lib getMasters] {
    dict set platform_names [$master getName] 1
  }
}

# The router finds masters by name, so only the cells that the platform LEF
# lacks are read from the PDK's LEF, through a copy in the work folder.
set extra_copy [file normalize $work/sky130_ef_sc_hd_extra.lef]
set extra_names [write_lef_without $extra_lef $extra_copy $platform_names]
if {[llength $extra_names] > 0} {
  read_lef $extra_copy
}

set site [find_site $db unithd]
if {$site eq ""} {
  error "site unithd is not in $tech_lef"
}
set double_site [find_site $db unithddbl]
set site_width [$site getWidth]
set row_height [$site getHeight]

# cells and orientations
set masters {}
set left_out {}
foreach lib [$db getLibs] {
  foreach master [$lib getMasters] {
    set name [$master getName]
    set type [$master getType]
    if {![string match CORE* $type]} {
      lappend left_out "$name (CLASS [string map {_ { }} $type] in [$lib getName].lef)"
      continue
    }
    set height [$master getHeight]
    if {$height == $row_height} {
      set master_site $site
    } elseif {$height == 2 * $row_height && $double_site ne ""} {
      set master_site $double_site
    } else {
      lappend left_out "$name (height [expr {double($height) / [$tech getDbUnitsPerMicron]}] um without a matching site)"
      continue
    }
    set orients R0
    if {[$master getSymmetryY]} {
      lappend orients MY
    }
    if {[$master getSymmetryX]} {
      lappend orients MX
    }
    if {[$master getSymmetryX] && [$master getSymmetryY]} {
      lappend orients R180
    }
    lappend masters [list $name $master $master_site $orients]
  }
}
set masters [lsort -index 0 $masters]

# rows of one site and orientation, each filled up to row_sites
set groups [dict create]
foreach entry $masters {
  lassign $entry name master master_site orients
  foreach orient $orients {
    set row_orient [expr {$orient in {R0 MY} ? "R0" : "MX"}]
    dict lappend groups [list [$master_site getName] $row_orient] [list $master $orient]
  }
}

set chip [odb::dbChip_create $db $tech]
set block [odb::dbBlock_create $chip sky130_fd_sc_hd_pin_access]
$block setDefUnits [$tech getDbUnitsPerMicron]

set placements {}
set y 0
set die_width 0
foreach key [lsort [dict keys $groups]] {
  lassign $key site_name row_orient
  set row_site [find_site $db $site_name]
  set height [$row_site getHeight]
  set x [expr {$gap_sites * $site_width}]
  foreach item [dict get $groups $key] {
    lassign $item master orient
    set width [$master getWidth]
    if {$x > $gap_sites * $site_width && $x + $width + $gap_sites * $site_width > $row_sites * $site_width} {
      set x [expr {$gap_sites * $site_width}]
      set y [expr {$y + 2 * $height}]
    }
    lappend placements [list $master $orient $x $y $site_name $row_orient]
    set x [expr {$x + $width + $gap_sites * $site_width}]
    set die_width [expr {max($die_width, $x)}]
  }
  set y [expr {$y + 2 * $height}]
}
$block setDieArea [odb::new_Rect 0 0 $die_width $y]

set rows [dict create]
foreach placement $placements {
  lassign $placement master orient x y site_name row_orient
  dict set rows $y [list $site_name $row_orient]
}
set row_count 0
foreach y [lsort -integer [dict keys $rows]] {
  lassign [dict get $rows $y] site_name row_orient
  odb::dbRow_create $block row_$row_count [find_site $db $site_name] 0 $y \
    $row_orient HORIZONTAL [expr {$die_width / $site_width}] $site_width
  incr row_count
}

# pin_access skips a pin without a net, so every signal pin gets a net of its own.
set instances {}
foreach placement $placements {
  lassign $placement master orient x y
  set label [dict get $orient_names $orient]
  set inst [odb::dbInst_create $block $master "[$master getName]_$label"]
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus PLACED
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[is_signal $mterm]} {
      $iterm connect [odb::dbNet_create $block "[$inst getName]/[$mterm getName]"]
    }
  }
  lappend instances $inst
}

# pin access
source $tracks_tcl
set_routing_layers -signal $min_layer-$max_layer
tee -variable pin_access_log {pin_access -verbose 1}

# messages pin access printed
set messages [dict create]
set no_access [dict create]
foreach line [split $pin_access_log "\n"] {
  if {[regexp {^\[(WARNING|ERROR) (\S+)\]} $line -> level id]} {
    dict incr messages "$id [string tolower $level]"
  }
  if {[regexp {^\[(?:WARNING|ERROR) DRT-0073\] No access point for ([^/\s]+)/([^\s.(]+)} $line -> inst_name pin_name]} {
    dict set no_access "$inst_name $pin_name" 1
  }
}

# pin access index of each instance
set top_index -1
set placed_masters [dict create]
foreach inst $instances {
  set index [$inst getPinAccessIdx]
  set master [$inst getMaster]
  set has_signal 0
  foreach mterm [$master getMTerms] {
    if {[is_signal $mterm]} {
      set has_signal 1
    }
  }
  if {!$has_signal} {
    continue
  }
  if {$index < 0} {
    error "[$inst getName] has no pin access index after pin_access"
  }
  set key "$master $index"
  if {[dict exists $placed_masters $key]} {
    error "[$inst getName] shares pin access index $index with another instance"
  }
  dict set placed_masters $key 1
  set top_index [expr {max($top_index, $index)}]
}

# Tcl cannot read the per-index lists of dbMPin getPinAccess, so the access
# points of an index are counted as the drop in each pin's access points in
# the block when that index is cleared, from the top index down.
set before [access_point_tally $block]
set total_points [tcl::mathop::+ 0 {*}[dict values $before]]
set counts [dict create]
for {set index $top_index} {$index >= 0} {incr index -1} {
  foreach key [dict keys $placed_masters] {
    lassign $key master master_index
    if {$master_index != $index} {
      continue
    }
    foreach mterm [$master getMTerms] {
      foreach mpin [$mterm getMPins] {
        $mpin clearPinAccess $index
      }
    }
  }
  set after [access_point_tally $block]
  dict for {mpin count} $before {
    set remaining [expr {[dict exists $after $mpin] ? [dict get $after $mpin] : 0}]
    if {$count != $remaining} {
      dict set counts "$mpin $index" [expr {$count - $remaining}]
    }
  }
  set before $after
}
if {[dict size $before] != 0} {
  error "[tcl::mathop::+ 0 {*}[dict values $before]] access points belong to no placed instance"
}

# report lines
set lines {}
set pin_names [dict create]
set zero 0
set zero_warned 0
foreach inst $instances {
  set master [$inst getMaster]
  set index [$inst getPinAccessIdx]
  set label [dict get $orient_names [$inst getOrient]]
  foreach mterm [$master getMTerms] {
    if {![is_signal $mterm]} {
      continue
    }
    set count 0
    foreach mpin [$mterm getMPins] {
      if {[dict exists $counts "$mpin $index"]} {
        incr count [dict get $counts "$mpin $index"]
      }
    }
    if {$count == 0} {
      incr zero
      if {[dict exists $no_access "[$inst getName] [$mterm getName]"]} {
        incr zero_warned
      }
    }
    dict set pin_names "[$master getName] [$mterm getName]" 1
    lappend lines "[$master getName] [$mterm getName] $label $count"
  }
}
set counted [tcl::mathop::+ 0 {*}[lmap line $lines {lindex $line 3}]]
if {$counted != $total_points} {
  error "$counted access points in the report against $total_points in the database"
}

# orientations placed
set partial {}
foreach entry $masters {
  lassign $entry name master master_site orients
  if {[llength $orients] < 4} {
    lappend partial "$name ([join [lmap orient $orients {dict get $orient_names $orient}] { }])"
  }
}
set double_names {}
foreach entry $masters {
  lassign $entry name master master_site orients
  if {$master_site eq $double_site} {
    lappend double_names $name
  }
}

set message_text {}
foreach key [lsort [dict keys $messages]] {
  lappend message_text "$key [dict get $messages $key]"
}
if {[llength $message_text] == 0} {
  set message_text none
}

set header {}
lappend header "# generated by survey/pin_access.tcl: OpenROAD [ord::openroad_version],\
  pin_access -verbose 1 after set_routing_layers -signal $min_layer-$max_layer on one thread,\
  with \$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef, lef/sky130_fd_sc_hd_merged.lef and make_tracks.tcl\
  and [llength $extra_names] cells of \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef\
  that the platform LEF lacks ([join $extra_names { }])"
lappend header "# every CORE macro is placed once in each orientation its SYMMETRY allows (N and FN in R0 rows,\
  FS and S in MX rows), $gap_sites empty sites between cells and an empty row between rows"
if {[llength $double_names] > 0} {
  lappend header "# double-height cells on site unithddbl: [join $double_names { }]"
}
if {[llength $left_out] > 0} {
  lappend header "# left out: [join $left_out {, }]"
}
if {[llength $partial] > 0} {
  lappend header "# placed in fewer orientations: [join $partial {, }]"
} else {
  lappend header "# every placed cell is in all four orientations"
}
lappend header "# a line is CELL PIN ORIENT COUNT for every pin that is not POWER or GROUND (USE SIGNAL, CLOCK or none),\
  COUNT being the access points of all its shapes in the instance's pin access index"
lappend header "# messages printed by pin_access (id, level, count): [join $message_text {, }]"

set summary "# summary: [llength $masters] cells, [llength $instances] placements,\
  [dict size $pin_names] pins, [llength $lines] pin placements, $zero with zero access points,\
  $zero_warned of them with DRT-0073, $total_points access points"

set text "[join $header "\n"]\n[join [lsort $lines] "\n"]\n$summary\n"

# report or check
if {$check} {
  set fresh $work/[file tail $committed]
  set output [open $fresh w]
  puts -nonewline $output $text
  close $output
  if {$committed_text ne $text} {
    puts "pin access survey differs from $committed, fresh report in $fresh"
    exit 1
  }
  puts "pin access survey equals $committed"
} else {
  file mkdir [file dirname $committed]
  set output [open $committed w]
  puts -nonewline $output $text
  close $output
  puts "wrote $committed"
}
puts $summary
