# Corner timing of the routed sequencer

foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SDC FLOW_SPEF FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        error "corner_timing: $name is not set"
    }
}

# Load one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Report the worst paths and slacks
# The report is written only once every command has run, so that a session
# that stops early leaves no report behind.
set partial $::env(FLOW_REPORT).partial
sta::redirect_file_begin $partial
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 2 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 2 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
file rename -force $partial $::env(FLOW_REPORT)
