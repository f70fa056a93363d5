set odb [expr {[info exists ::env(BLOCK_ODB)] ? $::env(BLOCK_ODB) : "build/block/results/ihp-sg13g2/molt_bank/base/6_final.odb"}]
if {![file exists $odb]} {
  puts "block check: $odb was not written"
  exit 1
}
read_db $odb
set block [ord::get_db_block]
set failures {}

proc molt {inst} {
  return [string match MOLT_* [[$inst getMaster] getName]]
}

# nets that only MOLT cells and block pins may carry
set high_nets {}
foreach name {VDDH VDDIO} {
  set net [$block findNet $name]
  if {$net eq "NULL"} {
    lappend failures "the block has no $name net"
  } else {
    lappend high_nets $net
  }
}
set outputs 0
foreach inst [$block getInsts] {
  if {![molt $inst]} {
    continue
  }
  foreach iterm [$inst getITerms] {
    if {[$iterm isOutputSignal]} {
      set net [$iterm getNet]
      if {$net eq "NULL"} {
        lappend failures "[$inst getName]/[[$iterm getMTerm] getName] drives no net"
      } else {
        lappend high_nets $net
        incr outputs
      }
    }
  }
}
if {!$outputs} {
  lappend failures "the block has no shifter output"
}

foreach net $high_nets {
  foreach iterm [$net getITerms] {
    set inst [$iterm getInst]
    if {![molt $inst]} {
      lappend failures "[$net getName] reaches kit cell [$inst getName] ([[$inst getMaster] getName]) at [[$iterm getMTerm] getName]"
    }
  }
}

# one piece of each high supply
# Every shape of the net's special wiring, and the Metal3 bars of each
# MOLT cell, must join the block pin through touching shapes on one layer
# or a via between two.
proc overlaps {a b} {
  lassign $a ax1 ay1 ax2 ay2
  lassign $b bx1 by1 bx2 by2
  return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc shapes_of {net} {
  set shapes {}
  foreach swire [$net getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia]} {
        set via [expr {[$box getTechVia] ne "NULL" ? [$box getTechVia] : [$box getBlockVia]}]
        lassign [$box getViaXY] x y
        foreach part [$via getBoxes] {
          lappend shapes [list [[$part getTechLayer] getName] [expr {$x + [$part xMin]}] [expr {$y + [$part yMin]}] \
                              [expr {$x + [$part xMax]}] [expr {$y + [$part yMax]}] via]
        }
      } else {
        lappend shapes [list [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] wire]
      }
    }
  }
  return $shapes
}

foreach name {VDDH VDDIO} {
  set net [$block findNet $name]
  if {$net eq "NULL"} {
    continue
  }
  set shapes [shapes_of $net]
  set pins {}
  foreach term [$net getBTerms] {
    foreach pin [$term getBPins] {
      foreach box [$pin getBoxes] {
        lappend pins [list [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] pin]
      }
    }
  }
  if {![llength $pins]} {
    lappend failures "$name has no block pin"
    continue
  }

  set all [concat $pins $shapes]
  set reached [lrepeat [llength $all] 0]
  set queue {}
  for {set i 0} {$i < [llength $pins]} {incr i} {
    lset reached $i 1
    lappend queue $i
  }
  while {[llength $queue]} {
    set i [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set a [lindex $all $i]
    for {set j 0} {$j < [llength $all]} {incr j} {
      if {[lindex $reached $j]} {
        continue
      }
      set b [lindex $all $j]
      # a via's cut joins the pads above and below it, and pads join the
      # wires of their own layer
      if {[lindex $a 0] eq [lindex $b 0] && [overlaps [lrange $a 1 4] [lrange $b 1 4]]} {
        lset reached $j 1
        lappend queue $j
      } elseif {[lindex $a 5] eq "via" && [lindex $b 5] eq "via" && [overlaps [lrange $a 1 4] [lrange $b 1 4]]} {
        lset reached $j 1
        lappend queue $j
      }
    }
  }

  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![molt $inst] || [$master findMTerm $name] eq "NULL"} {
      continue
    }
    set box [$inst getBBox]
    set joined 0
    for {set j 0} {$j < [llength $all]} {incr j} {
      set shape [lindex $all $j]
      if {[lindex $reached $j] && [lindex $shape 0] eq "Metal3"
          && [overlaps [lrange $shape 1 4] [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]]} {
        set joined 1
        break
      }
    }
    if {!$joined} {
      lappend failures "$name does not reach [$inst getName] ([$master getName]) from the block pin"
    }
  }
}

if {[llength $failures]} {
  foreach failure $failures {
    puts "block check: $failure"
  }
  puts "block check: FAIL"
  exit 1
}
puts "block check: no high net reaches a kit cell, and VDDH and VDDIO each reach every MOLT cell from their pins"
