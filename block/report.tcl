# cells by master and design area of the final block
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
array set count {}
foreach inst [$block getInsts] {
  incr count([[$inst getMaster] getName])
}
foreach master [lsort [array names count]] {
  puts "master $master $count($master)"
}
report_design_area
