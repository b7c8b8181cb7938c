# brick7 has no buffer cell yet, so the resizer has nothing to insert or size up with:
# its repair steps print that they were skipped and change nothing
proc repair_design_helper { } {
  puts "brick7: no buffer cell in the library, repair_design skipped"
}

proc repair_timing_helper { args } {
  puts "brick7: no buffer cell in the library, repair_timing skipped"
}

# the block has only a virtual clock, so there is no clock tree to build, and the tree builder
# would stop on the missing buffer cell before it found that out
if { [info commands brick7_clock_tree_synthesis] == "" } {
  rename clock_tree_synthesis brick7_clock_tree_synthesis
  proc clock_tree_synthesis { args } {
    set sources 0
    foreach clock [all_clocks] {
      incr sources [llength [get_property $clock sources]]
    }
    if { $sources == 0 } {
      puts "brick7: no clock with a source in the design, clock_tree_synthesis skipped"
      return
    }
    brick7_clock_tree_synthesis {*}$args
  }
}
