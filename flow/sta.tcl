# one library set at a time, as sign-off judges one corner at a time
foreach library $::env(FLOW_STA_LIBS) {
    read_liberty $library
}
read_db $::env(FLOW_STA_ODB)
read_sdc $::env(FLOW_STA_SDC)
source $::env(FLOW_STA_RC)
read_spef $::env(FLOW_STA_SPEF)
set_propagated_clock [all_clocks]

# set again, because write_sdc may not carry the derate over
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(FLOW_STA_REPORT)
set file [open $report w]
puts $file "== setup"
close $file
report_units >> $report
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 2 >> $report

set file [open $report a]
puts $file "== hold"
close $file
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 2 >> $report

set file [open $report a]
puts $file "== power"
close $file
report_power -digits 6 >> $report

set block [ord::get_db_block]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
set file [open $report a]
puts $file "== area"
puts $file [format "core_area_um2 %.3f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
close $file
report_design_area >> $report
