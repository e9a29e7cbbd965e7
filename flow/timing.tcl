# one corner's libraries at a time, as sign-off times them
set corner $::env(TX16_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
# the routed logic with its parasitics, or the logic after the tree with
# parasitics estimated from placement
read_db $::env(RESULTS_DIR)/$::env(TX16_ODB)
if {$::env(TX16_SPEF) ne ""} {
  read_spef $::env(RESULTS_DIR)/$::env(TX16_SPEF)
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
}

set ::clock_tree_built 1
read_sdc $::env(TX16_SDC)

set out $::env(TX16_REPORTS)/$corner
sta::redirect_file_begin $out.units.rpt
report_units
sta::redirect_file_end
report_checks -path_delay max -group_path_count 1 -digits 3 > $out.setup.rpt
report_checks -path_delay min -group_path_count 1 -digits 3 > $out.hold.rpt

# derate measured on the worst register to register path of each kind
proc worst_register_path {delay} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 1 \
    -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  set path [lindex $paths 0]
  return [list [get_full_name [get_property $path startpoint]] \
    [get_full_name [get_property $path endpoint]]]
}

lassign [worst_register_path max] late_from late_to
lassign [worst_register_path min] early_from early_to
report_checks -path_delay max -from $late_from -to $late_to -digits 4 > $out.late_derated.rpt
report_checks -path_delay min -from $early_from -to $early_to -digits 4 > $out.early_derated.rpt
set_timing_derate -early 1.0
set_timing_derate -late 1.0
report_checks -path_delay max -from $late_from -to $late_to -digits 4 > $out.late_plain.rpt
report_checks -path_delay min -from $early_from -to $early_to -digits 4 > $out.early_plain.rpt
