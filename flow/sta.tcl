# worst setup and hold slack of the routed ctrl at one corner
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# a slack of a millisecond or more means that nothing was timed
set out [open $::env(STA_OUT) w]
foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack_cmd $min_max]
    if { $slack >= 1e-3 } {
        error "no $check path"
    }
    puts $out "$check [sta::format_time $slack 4]"
}
close $out
