set block [ord::get_db_block]
set db [ord::get_db]
set tap_master [$db findMaster MOLT_TAPH]
set core [$block getCoreArea]

proc find_site {name} {
  foreach lib [[ord::get_db] getLibs] {
    set site [$lib findSite $name]
    if {$site ne "NULL"} {
      return $site
    }
  }
  utl::error FLW 903 "no site $name is read"
}

proc microns {value} {
  return [expr {double($value) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

# stack columns of the platform grid
# Each TopMetal1 stripe of VDD or VSS drops a via stack onto every rail
# of its net. A VDD stack meets the VDDH bar on Metal3, so no MOLT cell
# may sit under one. A VSS stack lands on the cells' edges, where only
# MOLT_TAPH is clear of it, so each tap is centred on a VSS column.
proc stripe_columns {net_name} {
  set core [[ord::get_db_block] getCoreArea]
  set columns {}
  foreach swire [[[ord::get_db_block] findNet $net_name] getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia] || [[$box getTechLayer] getName] ne "TopMetal1"} {
        continue
      }
      if {[$box xMax] <= [$core xMin] || [$box xMin] >= [$core xMax]} {
        continue
      }
      lappend columns [list [$box xMin] [$box xMax]]
    }
  }
  return [lsort -integer -index 0 -unique $columns]
}

set vdd_columns [stripe_columns VDD]
set vss_columns [stripe_columns VSS]
if {![llength $vss_columns]} {
  utl::error FLW 900 "the platform grid has no VSS stripe over the core, so no tap column can be placed"
}

# The margin keeps a shifter's own Metal2 and Metal3 at its side edge
# the wide-metal space from a VDD stack's pads.
set site [[find_site DoubleSite] getWidth]
set margin $site

proc snap_down {value origin step} {
  return [expr {$origin + (($value - $origin) / $step) * $step}]
}

# runs of shifters beside each tap column
set taps {}
set runs {}
foreach column $vss_columns {
  lassign $column x1 x2
  set tap_x [snap_down [expr {($x1 + $x2 - [$tap_master getWidth]) / 2}] [$core xMin] $site]
  set left_end [$core xMin]
  set right_end [$core xMax]
  foreach vdd $vdd_columns {
    lassign $vdd v1 v2
    if {$v2 <= $x1} {
      set left_end [expr {max($left_end, $v2 + $margin)}]
    } elseif {$v1 >= $x2} {
      set right_end [expr {min($right_end, $v1 - $margin)}]
    }
  }
  lappend taps $tap_x
  lappend runs [list $tap_x left $left_end]
  lappend runs [list [expr {$tap_x + [$tap_master getWidth]}] right $right_end]
}

# shifters of the netlist, one kind to a row
set kinds [dict create]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[string match MOLT_* [$master getName]] && $master ne $tap_master} {
    dict lappend kinds [$master getName] $inst
  }
}

set rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "DoubleSite"} {
    lappend rows [list [lindex [$row getOrigin] 1] [$row getOrient]]
  }
}
set rows [lsort -integer -index 0 $rows]

set placed_taps 0
set row_index 0
dict for {master_name instances} $kinds {
  while {[llength $instances]} {
    if {$row_index >= [llength $rows]} {
      utl::error FLW 901 "the core has too few DoubleSite rows for the shifters of the netlist"
    }
    lassign [lindex $rows $row_index] y orient
    incr row_index
    set used_taps {}
    foreach run $runs {
      lassign $run start side end
      set x $start
      while {[llength $instances]} {
        set inst [lindex $instances 0]
        set width [[$inst getMaster] getWidth]
        if {$side eq "right"} {
          if {$x + $width > $end} {
            break
          }
          set at $x
          set x [expr {$x + $width}]
        } else {
          if {$x - $width < $end} {
            break
          }
          set x [expr {$x - $width}]
          set at $x
        }
        $inst setOrient $orient
        $inst setLocation $at $y
        $inst setPlacementStatus FIRM
        set instances [lrange $instances 1 end]
        set tap_x [expr {$side eq "right" ? $start - [$tap_master getWidth] : $start}]
        if {$tap_x ni $used_taps} {
          lappend used_taps $tap_x
        }
      }
    }
    foreach tap_x $used_taps {
      set tap [odb::dbInst_create $block $tap_master "tap_${placed_taps}"]
      $tap setOrient $orient
      $tap setLocation $tap_x $y
      $tap setPlacementStatus FIRM
      incr placed_taps
    }
  }
}
utl::info FLW 902 "placed [llength [concat {*}[dict values $kinds]]] shifters and $placed_taps MOLT_TAPH"

# high supplies
foreach name {VDDH VDDIO} {
  if {[$block findNet $name] eq "NULL"} {
    set net [odb::dbNet_create $block $name]
    $net setSpecial
    $net setSigType POWER
  }
  add_global_connection -net $name -pin_pattern "^${name}\$" -power
}
global_connect

# Metal3 bars as special wires
# pdngen does not join a cell's own Metal3 bars, so each bar is copied
# into the net's special wiring, where the grid's Via3 can land on it.
set tech [$db getTech]
set metal3 [$tech findLayer Metal3]
set metal4 [$tech findLayer Metal4]
set metal5 [$tech findLayer Metal5]
set bars [dict create VDDH {} VDDIO {}]
set swires [dict create]
foreach name {VDDH VDDIO} {
  dict set swires $name [odb::dbSWire_create [$block findNet $name] ROUTED]
}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {![string match MOLT_* [$master getName]]} {
    continue
  }
  set box [$inst getBBox]
  set height [$master getHeight]
  foreach mterm [$master getMTerms] {
    set name [$mterm getName]
    if {$name ni {VDDH VDDIO}} {
      continue
    }
    foreach mpin [$mterm getMPins] {
      foreach shape [$mpin getGeometry] {
        if {[$shape getTechLayer] ne $metal3} {
          continue
        }
        set y1 [$shape yMin]
        set y2 [$shape yMax]
        if {[$inst getOrient] eq "MX"} {
          lassign [list [expr {$height - $y2}] [expr {$height - $y1}]] y1 y2
        }
        set bar [list [expr {[$box xMin] + [$shape xMin]}] [expr {[$box yMin] + $y1}] \
                      [expr {[$box xMin] + [$shape xMax]}] [expr {[$box yMin] + $y2}]]
        odb::dbSBox_create [dict get $swires $name] $metal3 {*}$bar STRIPE
        dict lappend bars $name $bar
      }
    }
  }
}

# grid of the high supplies
# A Metal4 stripe of each supply runs up every tap column over the tap's
# own strap of that supply, clear of the VSS stack between the two
# straps, and drops two Via3 onto each bar of its net that it crosses.
# One Metal5 stripe of each supply joins the columns and runs out to
# both side edges of the die, where it is the block's pin. The Metal5
# stripes lie midway between two rails, away from the stacks' top pads.
set strap_centre [dict create VDDIO 1.05 VDDH 5.67]
set dbu [$block getDbUnitsPerMicron]
set row_height [[find_site CoreSite] getHeight]
set array_bottom [lindex [lindex $rows 0] 0]
set array_top [expr {[lindex [lindex $rows [expr {$row_index - 1}]] 0] + 2 * $row_height}]
set die [$block getDieArea]
set via3 [$tech findVia Via3_XX]
set via4 [$tech findVia Via4_XX]
set half_stripe4 [expr {int(0.4 * $dbu)}]
set half_stripe5 [expr {int(0.8 * $dbu)}]
set cut_offset [expr {int(0.24 * $dbu)}]

set level 0
dict for {name centre} $strap_centre {
  set swire [dict get $swires $name]
  set net [$block findNet $name]
  set y [expr {$array_top + $level * $row_height + $row_height / 2}]
  incr level
  odb::dbSBox_create $swire $metal5 [$die xMin] [expr {$y - $half_stripe5}] [$die xMax] [expr {$y + $half_stripe5}] STRIPE
  foreach tap_x [lsort -integer -unique $taps] {
    set x [expr {$tap_x + int($centre * $dbu)}]
    odb::dbSBox_create $swire $metal4 [expr {$x - $half_stripe4}] $array_bottom [expr {$x + $half_stripe4}] [expr {$y + $half_stripe5}] STRIPE
    foreach dx [list -$cut_offset $cut_offset] {
      foreach dy [list -$cut_offset $cut_offset] {
        odb::dbSBox_create $swire $via4 [expr {$x + $dx}] [expr {$y + $dy}] STRIPE
      }
    }
    foreach bar [dict get $bars $name] {
      lassign $bar x1 y1 x2 y2
      if {$x1 <= $x - $half_stripe4 && $x + $half_stripe4 <= $x2} {
        foreach dx [list -$cut_offset $cut_offset] {
          odb::dbSBox_create $swire $via3 [expr {$x + $dx}] [expr {($y1 + $y2) / 2}] STRIPE
        }
      }
    }
  }

  set term [odb::dbBTerm_create $net $name]
  $term setSigType POWER
  $term setIoType INOUT
  foreach edge [list [$die xMin] [expr {[$die xMax] - int(1.6 * $dbu)}]] {
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin $metal5 $edge [expr {$y - $half_stripe5}] [expr {$edge + int(1.6 * $dbu)}] [expr {$y + $half_stripe5}]
    $pin setPlacementStatus FIRM
  }
}
