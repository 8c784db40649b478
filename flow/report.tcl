# Routed block summary and timing

package require json::write

set name $::env(SPRIG_BLOCK)
set folder $::env(SPRIG_BLOCK_DIR)

# read the libraries of both corners
define_corners typ slow
foreach corner {typ slow} {
  foreach lib $::env([string toupper $corner]_LIBS) {
    read_liberty -corner $corner $lib
  }
}
read_db $folder/$name.odb
read_sdc $folder/$name.sdc
foreach corner {typ slow} {
  read_spef -corner $corner $folder/$name.spef
}
set_propagated_clock [all_clocks]

# count instances, cell area without fill, and unconnected supply pins
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
array set masters {}
set open_supplies {}
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell [$master getName]
  if {![info exists masters($cell)]} { set masters($cell) 0 }
  incr masters($cell)
  if {![string match *fill* $cell]} {
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
  foreach pin [$inst getITerms] {
    set type [[$pin getMTerm] getSigType]
    if {$type eq "POWER" || $type eq "GROUND"} {
      if {[$pin getNet] eq "NULL"} {
        lappend open_supplies "[$inst getName]/[[$pin getMTerm] getName]"
      }
    }
  }
}
set core [$block getCoreArea]
set die [$block getDieArea]
set counts {}
foreach cell [lsort [array names masters]] {
  lappend counts $cell $masters($cell)
}
set supplies {}
foreach pin $open_supplies {
  lappend supplies [json::write string $pin]
}

# time both corners
set slacks {}
foreach corner {typ slow} {
  report_checks -corner $corner -path_delay max -fields {slew cap fanout} -digits 3 > $folder/sta_${corner}_max.rpt
  report_checks -corner $corner -path_delay min -fields {slew cap fanout} -digits 3 > $folder/sta_${corner}_min.rpt
  report_checks -corner $corner -path_delay max -through [get_pins dca*/CO1] -digits 3 > $folder/sta_${corner}_dca.rpt
  report_power -corner $corner > $folder/power_${corner}.rpt
  lappend slacks $corner [json::write object \
    setup [format %.4f [worst_slack -corner $corner -max]] \
    hold [format %.4f [worst_slack -corner $corner -min]]]
}

set text [json::write object \
  block [json::write string $name] \
  instances [llength [$block getInsts]] \
  core_um [json::write array \
    [expr {double([$core dx]) / $micron}] [expr {double([$core dy]) / $micron}]] \
  die_um [json::write array \
    [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]] \
  cell_area_um2 [format %.3f $cell_area] \
  masters [json::write object {*}$counts] \
  open_supplies [json::write array {*}$supplies] \
  slack_ns [json::write object {*}$slacks]]
set handle [open $folder/summary.json w]
puts $handle $text
close $handle
puts "\[sprig\] wrote $folder/summary.json"
