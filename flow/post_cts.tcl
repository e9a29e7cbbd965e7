# the tree builder delays the d8 mux selects to the registers' latency, which
# puts d8 far outside its window, so its delay buffers are taken out again
proc remove_delay_buffers {} {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {![string match delaybuf_* [$inst getName]]} {
      continue
    }
    set input [[$inst findITerm A] getNet]
    set output [[$inst findITerm Y] getNet]
    foreach iterm [$output getITerms] {
      if {[$iterm getInst] ne $inst} {
        $iterm disconnect
        $iterm connect $input
      }
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $output
    incr count
  }
  puts "removed $count delay buffers"
}

remove_delay_buffers

set ::clock_tree_built 1
read_sdc $::env(TX16_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
