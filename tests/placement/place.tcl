set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set molt $::env(MOLT_LEF_DIR)
set run $::env(PLACEMENT_RUN)

# libraries
read_lef $kit/sg13g2_tech.lef
read_lef $kit/sg13g2_stdcell.lef
read_lef $molt/molt_site.lef
read_lef $molt/MOLT_LSHV_X1.lef
read_lef $molt/MOLT_TAPH.lef

read_verilog $::env(PLACEMENT_NETLIST)
link_design placement_block

# The core is 102 CoreSite columns by 13 rows, so its corners sit on the
# site grid and the floorplan snaps nothing.
initialize_floorplan \
  -die_area {0 0 56.64 56.70} \
  -core_area {3.84 3.78 52.80 52.92} \
  -site CoreSite \
  -additional_sites DoubleSite
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

# placement
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.65
detailed_placement
check_placement -verbose

write_def $run/placement.def

# table for the guard
set block [ord::get_db_block]
set table [open $run/placement.txt w]
puts $table "dbu [$block getDefUnits]"

set sites [dict create]
foreach row [$block getRows] {
  set site [$row getSite]
  dict set sites [$site getName] "[$site getWidth] [$site getHeight]"
}
dict for {name size} $sites {
  puts $table "site $name $size"
}

foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  puts $table "row [$row getName] [[$row getSite] getName] $x $y [$row getOrient] [$row getSiteCount]"
}

set masters [dict create]
foreach inst [$block getInsts] {
  dict set masters [[$inst getMaster] getName] [$inst getMaster]
}
dict for {name master} $masters {
  puts $table "master $name [$master getWidth] [$master getHeight]"
  foreach term [$master getMTerms] {
    if {[$term getSigType] ni {POWER GROUND}} {
      continue
    }
    foreach pin [$term getMPins] {
      foreach box [$pin getGeometry] {
        set layer [$box getTechLayer]
        if {$layer eq "NULL" || [$layer getName] ne "Metal3"} {
          continue
        }
        puts $table "bar $name [$term getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
      }
    }
  }
}

foreach inst [$block getInsts] {
  lassign [$inst getLocation] x y
  puts $table "inst [$inst getName] [[$inst getMaster] getName] $x $y [$inst getOrient]"
}

# The guard refuses a table without this line, so a run that stopped
# while writing cannot pass.
puts $table "end"
close $table
