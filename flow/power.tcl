foreach library $::env(LIBRARIES) {
  read_liberty $library
}
read_db $::env(ODB)
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $::env(SPEF)
read_vcd -scope tb_activity/dut $::env(VCD)

report_activity_annotation
report_power -digits 4

# size without fillers and taps
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set count 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
    continue
  }
  incr count
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "logic cells $count"
puts [format "logic area %.2f um2" $area]
