set results $::env(SEQ_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(SEQ_LIBERTY)
read_sdc $::env(SEQ_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

proc section {name} { puts "==== $name" }

section clocks
report_clock_properties

section check_setup
check_setup -verbose
puts "check_setup done"

section setup
report_checks -path_delay max -digits 4

section hold
report_checks -path_delay min -digits 4

# DERATE
# The worst register-to-register path of each kind is reported with the derate and again without
# it; the ratio of the two delays from the launching edge is the derate that the timing applied.
foreach {kind delay} {late max early min} {
    set path_end [lindex [find_timing_paths -path_delay $delay -sort_by_slack -group_path_count 1 \
        -from [all_registers -clock_pins] -to [all_registers -data_pins]] 0]
    if {$path_end eq ""} { error "seq_timing.tcl: no register-to-register $delay path" }
    set launch [get_cells -of_objects [[[$path_end path] start_path] pin]]
    set paths($kind) [list $delay $launch [$path_end pin]]
}

proc report_derate_paths {pass} {
    foreach kind {late early} {
        lassign $::paths($kind) delay launch endpoint
        section "${kind}_$pass"
        report_checks -path_delay $delay -from $launch -to $endpoint -format full_clock_expanded -digits 6
    }
}

report_derate_paths derated
unset_timing_derate
report_derate_paths underated
