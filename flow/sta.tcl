# one library set at a time, as sign-off judges one corner at a time
foreach library $::env(FLOW_STA_LIBS) {
    read_liberty $library
}
read_db $::env(FLOW_STA_ODB)
read_sdc $::env(FLOW_STA_SDC)
source $::env(FLOW_STA_RC)
read_spef $::env(FLOW_STA_SPEF)
set_propagated_clock [all_clocks]

# the sign-off derate, whatever the constraints carry
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(FLOW_STA_REPORT)
file delete $report

proc section {report name} {
    set file [open $report a]
    puts $file "== $name"
    close $file
}

section $report setup
sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 2 >> $report

section $report hold
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 2 >> $report

section $report power
report_power -digits 6 >> $report

section $report area
set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set file [open $report a]
puts $file [format "core_area_um2 %.3f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
close $file
sta::redirect_file_append_begin $report
report_design_area
sta::redirect_file_end
