set_thread_count 1

read_lef $::env(TECH_LEF)

set db [ord::get_db]
proc new_libs {db before} {
  set libs {}
  foreach lib [$db getLibs] {
    if {[lsearch -exact $before $lib] < 0} { lappend libs $lib }
  }
  return $libs
}

set before [$db getLibs]
read_lef $::env(SITE_LEF)
set sites {}
foreach lib [new_libs $db $before] { lappend sites {*}[$lib getSites] }
if {[llength $sites] != 1} {
  error "$::env(SITE_LEF): [llength $sites] sites, expected one"
}
set site [lindex $sites 0]
set site_width [$site getWidth]
set row_height [$site getHeight]

set lines {}
set masters {}
foreach lef $::env(CELL_LEFS) {
  set before [$db getLibs]
  read_lef $lef
  set names {}
  foreach lib [new_libs $db $before] {
    foreach master [$lib getMasters] {
      if {[$master getHeight] != $row_height || [$master getWidth] % $site_width != 0} {
        error "$lef: [$master getName] is not on whole sites of [$site getName]"
      }
      lappend masters $master
      lappend names [$master getName]
    }
  }
  if {[llength $names] == 0} { error "$lef: no macro read" }
  lappend lines "lef $lef $names"
}

# floorplan
set gap 2
set sites_used 0
foreach master $masters {
  incr sites_used [expr {2 * ([$master getWidth] / $site_width + $gap)}]
}
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip pins]
set dbu [$block getDbUnitsPerMicron]
proc um {value} {
  global dbu
  return [format %.3f [expr {double($value) / $dbu}]]
}
$block setDieArea [odb::Rect "" 0 0 [expr {($sites_used + 2 * $gap) * $site_width}] [expr {4 * $row_height}]]
odb::dbRow_create $block row_n $site [expr {$gap * $site_width}] $row_height R0 HORIZONTAL $sites_used $site_width
odb::dbRow_create $block row_fs $site [expr {$gap * $site_width}] [expr {2 * $row_height}] MX HORIZONTAL $sites_used $site_width

# placement
set x [expr {$gap * $site_width}]
foreach master $masters {
  set width [$master getWidth]
  foreach {orient column row} {R0 0 1 MY 1 1 MX 0 2 R180 1 2} {
    set inst [odb::dbInst_create $block $master [$master getName]_$orient]
    $inst setOrient $orient
    $inst setLocation [expr {$x + $column * ($width + $gap * $site_width)}] [expr {$row * $row_height}]
    $inst setPlacementStatus PLACED
    foreach iterm [$inst getITerms] {
      if {[$iterm getSigType] in {POWER GROUND}} { continue }
      odb::dbNet_create $block [$inst getName]/[[$iterm getMTerm] getName]
    }
  }
  incr x [expr {2 * ($width + $gap * $site_width)}]
}

make_tracks li1
make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met3
make_tracks met4
make_tracks met5
set_routing_layers -signal met1-met5
foreach layer [[$db getTech] getLayers] {
  if {[$layer getType] eq "ROUTING"} { lappend lines "layer [$layer getName] [um [$layer getWidth]]" }
}

proc signal_iterms {inst} {
  set iterms {}
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] ni {POWER GROUND}} { lappend iterms $iterm }
  }
  return $iterms
}

# a pin without access point stops pin_access with DRT-0073, so such pins
# are taken off their nets and the pass is run again
proc access_pass {block orient} {
  set blocked {}
  foreach inst [$block getInsts] {
    foreach iterm [signal_iterms $inst] {
      if {[$inst getOrient] eq $orient} {
        $iterm connect [$block findNet [$inst getName]/[[$iterm getMTerm] getName]]
      } else {
        $iterm disconnect
      }
    }
  }
  while 1 {
    utl::teeStringBegin
    set failed [catch {pin_access} message]
    set log [utl::teeStringEnd]
    if {!$failed} { return $blocked }
    set found 0
    foreach {- name pin} [regexp -all -inline {No access point for (\S+)/(\S+) } $log] {
      set iterm [[$block findInst $name] findITerm $pin]
      if {[$iterm getNet] eq "NULL"} { continue }
      $iterm disconnect
      lappend blocked $iterm
      incr found
    }
    if {!$found} { error $message }
  }
}

# the block's access points name their master pin but not the instance, so
# each pass has only one orientation's pins on nets
foreach orient {R0 MX MY R180} {
  set blocked [access_pass $block $orient]

  set points [dict create]
  set total 0
  foreach ap [$block getAccessPoints] {
    dict lappend points [[$ap getMPin] getMTerm] $ap
    incr total
  }

  set counted 0
  foreach inst [$block getInsts] {
    if {[$inst getOrient] ne $orient} { continue }
    set master [$inst getMaster]
    set cell [$master getName]
    set width [$master getWidth]
    set iterms [signal_iterms $inst]
    lappend lines "cell $cell $orient [llength $iterms] [um $width] [um $row_height]"
    foreach iterm $iterms {
      set mterm [$iterm getMTerm]
      set aps {}
      if {[lsearch -exact $blocked $iterm] < 0 && [dict exists $points $mterm]} {
        set aps [dict get $points $mterm]
      }
      lappend lines "pin $cell $orient [$mterm getName] [llength $aps]"
      foreach ap $aps {
        lassign [$ap getPoint] ap_x ap_y
        # points are kept in the oriented cell with its lower left corner at 0 0
        if {$orient in {MY R180}} { set ap_x [expr {$width - $ap_x}] }
        if {$orient in {MX R180}} { set ap_y [expr {$row_height - $ap_y}] }
        lappend lines "ap $cell $orient [$mterm getName] [um $ap_x] [um $ap_y] [[$ap getLayer] getName]"
        incr counted
      }
    }
  }
  if {$counted != $total} {
    error "$orient: $total access points in the block, $counted on the pins of this pass"
  }
}

lappend lines end
set report [open $::env(PIN_REPORT) w]
puts $report [join $lines \n]
close $report
