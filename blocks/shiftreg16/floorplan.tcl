namespace eval zarth {
  variable retention_cells {zarth_rdff_1 zarth_rdff_tg_1 zarth_rlat_1}
  variable isolation_cell zarth_isolo_1
}

proc zarth::sorted_rows {block} {
  return [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]]
}

# regions are {name kind rows pattern}, bottom up; returns the rows' regions and the net of every rail
proc zarth::rail_plan {block regions} {
  set rows [zarth::sorted_rows $block]
  set wanted 0
  foreach {name kind count pattern} $regions { incr wanted $count }
  if {$wanted != [llength $rows]} {
    error "the regions hold $wanted rows, the floorplan [llength $rows]"
  }

  set index 0
  set gated [dict create header 0 footer 0]
  set owners {}
  set rails [lrepeat [expr {[llength $rows] + 1}] {}]
  foreach {name kind count pattern} $regions {
    set first [lindex $rows $index]
    # a header-gated region is bounded by VSS rails, a footer-gated one by VDD rails
    switch $kind {
      always_on { }
      header - footer {
        set start [expr {$kind eq "header" ? "R0" : "MX"}]
        if {$count % 2 || [$first getOrient] ne $start} {
          error "the $kind-gated region $name starts at [$first getName] ([$first getOrient]) with $count rows;\
                 it must start at an $start row and hold an even number of rows"
        }
      }
      default { error "region $name has the unknown kind $kind" }
    }
    for {set i 0} {$i < $count} {incr i} {
      set row [lindex $rows $index]
      set power VDD
      set ground VSS
      if {$kind eq "header"} { set power VVDD_[expr {[dict get $gated header] + $i / 2}] }
      if {$kind eq "footer"} { set ground VVSS_[expr {[dict get $gated footer] + $i / 2}] }
      if {[$row getOrient] eq "R0"} {
        set sides [list $ground $power]
      } else {
        set sides [list $power $ground]
      }
      foreach edge {0 1} net $sides {
        set at [expr {$index + $edge}]
        set there [lindex $rails $at]
        if {$there ne {} && $there ne $net} {
          set below [lindex $owners end]
          error "[[lindex $rows [expr {$at - 1}]] getName] ([lindex $below 1]) and [$row getName] ($name)\
                 meet at a rail that is $there below and $net above"
        }
        lset rails $at $net
      }
      lappend owners [list [$row getName] $name $kind]
      incr index
    }
    if {$kind ne "always_on"} { dict incr gated $kind [expr {$count / 2}] }
  }

  set ys {}
  foreach row $rows { lappend ys [[$row getBBox] yMin] }
  lappend ys [[[lindex $rows end] getBBox] yMax]
  return [dict create rows $owners rails $rails ys $ys]
}

proc zarth::supply_net {block name} {
  set net [$block findNet $name]
  if {$net eq "NULL"} {
    set net [odb::dbNet_create $block $name]
  }
  $net setSpecial
  $net setSigType [expr {[string match *VSS* $name] ? "GROUND" : "POWER"}]
  return $net
}

# fence each region around its rows; the placers read the fence through a group of the same name
proc zarth::make_regions {block regions} {
  set rows [zarth::sorted_rows $block]
  set index 0
  foreach {name kind count pattern} $regions {
    set low [[lindex $rows $index] getBBox]
    set high [[lindex $rows [expr {$index + $count - 1}]] getBBox]
    set region [odb::dbRegion_create $block $name]
    $region setRegionType EXCLUSIVE
    odb::dbBox_create $region [$low xMin] [$low yMin] [$high xMax] [$high yMax]
    set fence($name) $region
    set cluster($name) [odb::dbGroup_create $region $name]
    set patterns($name) $pattern
    incr index $count
  }
  foreach inst [$block getInsts] {
    set homes {}
    foreach name [array names patterns] {
      if {[regexp $patterns($name) [$inst getName]]} { lappend homes $name }
    }
    if {[llength $homes] != 1} {
      error "[$inst getName] matches [llength $homes] regions ([join $homes {, }]), not one"
    }
    $fence([lindex $homes 0]) addInst $inst
    $cluster([lindex $homes 0]) addInst $inst
  }
}

# pdngen draws every rail as VDD or VSS; the gated rails move to their own nets, without the vias to the ring
proc zarth::gate_rails {block plan} {
  set core [$block getCoreArea]
  set near [expr {2 * [$block getDbUnitsPerMicron]}]
  set metal1 [[[$block getDb] getTech] findLayer Metal1]
  foreach net [dict get $plan rails] y [dict get $plan ys] {
    set others {}
    set width 0
    foreach other [$block getNets] {
      if {![$other isSpecial] || [$other getName] eq $net} { continue }
      foreach swire [$other getSWires] {
        foreach box [$swire getWires] {
          if {[$box isVia] || [$box getTechLayer] ne $metal1 || [$box yMin] + [$box yMax] != 2 * $y} { continue }
          if {$other ni $others} { lappend others $other }
          set width [$box getDY]
        }
      }
    }
    if {$others eq {}} { continue }
    foreach other $others {
      foreach swire [$other getSWires] {
        foreach box [$swire getWires] {
          if {[$box yMin] + [$box yMax] == 2 * $y && [$box getDY] < $near} {
            odb::dbSBox_destroy $box
          }
        }
      }
    }
    set swire [odb::dbSWire_create [zarth::supply_net $block $net] ROUTED]
    odb::dbSBox_create $swire $metal1 [$core xMin] [expr {$y - $width / 2}] [$core xMax] [expr {$y + $width / 2}] FOLLOWPIN
  }
}

# every supply pin takes the net of the rail or strap that it meets
proc zarth::connect_supplies {block pins} {
  set rows [zarth::rows $block]
  foreach inst [$block getInsts] {
    set row {}
    foreach iterm [$inst getITerms] {
      set pin [[$iterm getMTerm] getName]
      if {![dict exists $pins $pin]} { continue }
      if {$row eq {}} { set row [zarth::row_of $block $rows $inst] }
      set net [dict get $pins $pin]
      if {$net in {power ground}} { set net [dict get $row $net] }
      $iterm connect [zarth::supply_net $block $net]
      $iterm setSpecial
    }
  }
}

proc zarth::check_regions {block plan} {
  set regions [dict create]
  foreach owner [dict get $plan rows] {
    lassign $owner row region
    dict set regions $row $region
  }
  set rows [zarth::rows $block]
  foreach inst [$block getInsts] {
    set fence [$inst getRegion]
    if {$fence eq "NULL"} { continue }
    set row [dict get [zarth::row_of $block $rows $inst] name]
    if {[dict get $regions $row] ne [$fence getName]} {
      error "[$inst getName] of region [$fence getName] lies in $row, which belongs to [dict get $regions $row]"
    }
  }
}

# the D of a retention cell must be low through every sleep, or T1's PMOS drain forward-biases into the
# collapsed core well; a block input counts as always-on unless it is named in low_inputs
proc zarth::check_retention_d {block regions {low_inputs {}}} {
  variable retention_cells
  variable isolation_cell
  set kinds [dict create]
  foreach {name kind count pattern} $regions { dict set kinds $name $kind }

  set found {}
  set faults {}
  foreach inst [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$block getInsts]] {
    set master [[$inst getMaster] getName]
    if {$master ni $retention_cells} { continue }
    set pin "[$inst getName]/D"
    set iterm [$inst findITerm D]
    if {$iterm eq "NULL"} {
      lappend faults "[$inst getName] ($master) has no pin D"
      continue
    }
    set net [$iterm getNet]
    if {$net eq "NULL"} {
      lappend faults "$pin is connected to no net"
      continue
    }
    set where "$pin on net [$net getName]"
    if {[$net getSigType] in {POWER GROUND}} {
      lappend faults "$where is a supply net"
      continue
    }

    # drivers: outputs of instances and the block's inputs
    set drivers {}
    foreach other [$net getITerms] {
      if {[$other getIoType] in {OUTPUT INOUT}} {
        lappend drivers [list cell [$other getInst] [[$other getMTerm] getName]]
      }
    }
    foreach port [$net getBTerms] {
      if {[$port getIoType] in {INPUT INOUT}} { lappend drivers [list port [$port getName]] }
    }
    if {$drivers eq {}} {
      lappend faults "$where has no driver"
      continue
    }
    if {[llength $drivers] > 1} {
      set names [lmap driver $drivers {
        if {[lindex $driver 0] eq "port"} { string cat "input [lindex $driver 1]" } else {
          string cat [[lindex $driver 1] getName]/[lindex $driver 2]
        }
      }]
      lappend faults "$where has [llength $drivers] drivers ([join [lsort $names] {, }])"
      continue
    }

    lassign [lindex $drivers 0] type driver
    if {$type eq "port"} {
      if {$driver ni $low_inputs} {
        lappend faults "$where is driven by the block input $driver, which counts as always-on"
        continue
      }
      lappend found "$pin=$driver"
      continue
    }
    set source "[$driver getName] ([[$driver getMaster] getName])"
    set fence [$driver getRegion]
    if {$fence eq "NULL" || ![dict exists $kinds [$fence getName]]} {
      lappend faults "$where is driven by $source, which lies in no region of the table"
      continue
    }
    set kind [dict get $kinds [$fence getName]]
    if {$kind eq "always_on" && [[$driver getMaster] getName] ne $isolation_cell} {
      lappend faults "$where is driven by $source in the always-on region [$fence getName];\
                      D must come from a gated cell or from $isolation_cell"
      continue
    }
    # a footer-gated output rises toward the supply in sleep, which only a footer-gated stage can take
    set home [$inst getRegion]
    set stays [expr {$home ne "NULL" && [dict exists $kinds [$home getName]] && [dict get $kinds [$home getName]] eq "footer"}]
    if {$kind eq "footer" && !$stays} {
      lappend faults "$where is driven by $source in the footer-gated region [$fence getName],\
                      whose outputs rise toward the supply in sleep"
      continue
    }
    lappend found "$pin=[$driver getName]"
  }
  if {$faults ne {}} {
    error [join $faults "; "]
  }
  return $found
}

# switches in every gated row, on alternate ends, fixed before placement
proc zarth::place_switches {block plan pattern tap} {
  set switches [lsort -dictionary [lmap inst [$block getInsts] {
    if {[regexp $pattern [$inst getName]]} { $inst getName } else { continue }
  }]]
  set gated [lmap owner [dict get $plan rows] {
    if {[lindex $owner 2] in {header footer}} { lindex $owner 0 } else { continue }
  }]
  if {[llength $switches] != [llength $gated]} {
    error "[llength $switches] switches for [llength $gated] gated rows"
  }
  set inset [[[$block getDb] findMaster $tap] getWidth]
  foreach row [$block getRows] { set byname([$row getName]) $row }
  set index 0
  foreach name $switches rowname $gated {
    set inst [$block findInst $name]
    set row $byname($rowname)
    set box [$row getBBox]
    if {[incr index] % 2} {
      set x [expr {[$box xMin] + $inset}]
    } else {
      set x [expr {[$box xMax] - $inset - [[$inst getMaster] getWidth]}]
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
  }
  return $switches
}

# an island cell under a VDD-tied cell across their shared rail, for the routed DRC
proc zarth::place_above {block inst_name below_name offset} {
  set offset [expr {round($offset * [$block getDbUnitsPerMicron])}]
  set inst [$block findInst $inst_name]
  set below [$block findInst $below_name]
  set box [$below getBBox]
  set rows [zarth::sorted_rows $block]
  foreach row $rows {
    if {[[$row getBBox] yMin] == [$box yMax]} {
      $inst setOrient [$row getOrient]
      $inst setLocation [expr {[$box xMin] + $offset}] [$box yMax]
      $inst setPlacementStatus FIRM
      return [$row getName]
    }
  }
  error "no row lies above $below_name"
}

proc zarth::check_island_under {block} {
  set pairs {}
  foreach lower [$block getInsts] {
    if {[[$lower getMaster] findMTerm TVDD] eq "NULL" || [$lower getOrient] ni {R0 MY}} { continue }
    set low [$lower getBBox]
    foreach upper [$block getInsts] {
      set master [$upper getMaster]
      if {[$master findMTerm VDD] eq "NULL" || [$master findMTerm TVDD] ne "NULL"} { continue }
      if {[$master getType] ne "CORE" || [$upper getOrient] ni {MX R180}} { continue }
      set high [$upper getBBox]
      if {[$high yMin] == [$low yMax] && [$high xMin] >= [$low xMin] && [$high xMax] <= [$low xMax]} {
        lappend pairs "[$upper getName] ([$master getName]) above [$lower getName] ([[$lower getMaster] getName])"
      }
    }
  }
  if {$pairs eq {}} {
    error "no VDD-tied cell lies directly above an island cell across a shared rail"
  }
  return $pairs
}
